iip3: two tones at 2.44 and 2.46 GHz in one run

* Take the levels above the leaf cells
.include cells/lo_quadrature.spice
.include cells/mixer_iq.spice

* Mixer with a baseband filter load on each channel
xdut rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n ibias vdd 0 mixer_iq
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rload_i if_i_p if_i_n 10k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 10k
cload_q if_q_p if_q_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* Tones in three stages of one run
* From 0 the 2.44 GHz tone alone at -30 dBm, whose window from 200 ns gives
* the leak into the product bins. At 250 ns the 2.46 GHz tone joins at
* -30 dBm (window from 275 ns), and at 325 ns both rise to -25 dBm (window
* from 350 ns). Each step falls on a whole number of periods of its tone,
* except the 2.46 GHz step at 325 ns, which falls on a half period and so
* carries the opposite sign. The -30 dBm half amplitude is 14.142 mV, and the
* step to -25 dBm adds 11.007 mV.
* The quad gate level settles from the operating point with a time constant
* of about 24 ns at tt once the LO starts, and the gain drifts with it, so
* the first window starts at 200 ns. After that the single tone's leak stays
* near -95 dBc of its line in the Q channel at ff_cold, so the tones are 2 dB
* above the mixer's to keep the products 20 dB clear of it.
vlow_p rf_source_p low_p sin(0 14.142m 2.44g)
vlow_step_p low_p high_p sin(0 11.007m 2.44g 325n)
vhigh_p high_p high_step_p sin(0 14.142m 2.46g 250n)
vhigh_step_p high_step_p 0 sin(0 -11.007m 2.46g 325n)
vlow_n rf_source_n low_n sin(0 -14.142m 2.44g)
vlow_step_n low_n high_n sin(0 -11.007m 2.44g 325n)
vhigh_n high_n high_step_n sin(0 -14.142m 2.46g 250n)
vhigh_step_n high_step_n 0 sin(0 11.007m 2.46g 325n)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.v_locm) v(rf_source_p) v(rf_source_n)
tran 5p 400n 0 5p
write iip3.raw v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.v_locm) v(rf_source_p) v(rf_source_n)
.endc
.end
