curve_im3_pin: two tones at 2.44 and 2.46 GHz at one power

* Take the levels above the leaf cells
.include cells/core.spice
.include cells/bias.spice
.include cells/lo_buffer.spice
.include cells/if_buffer.spice
.include cells/mixer.spice

* Mixer with its baseband filter load
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* Two tones, each at available power tone_dbm from 100 ohm
.param tone_dbm=-32
.param tone_half={sqrt(0.8*pow(10,tone_dbm/10))/2}
vlow_p rf_source_p low_p sin(0 {tone_half} 2.44g)
vhigh_p low_p 0 sin(0 {tone_half} 2.46g)
vlow_n rf_source_n low_n sin(0 {-tone_half} 2.44g)
vhigh_n low_n 0 sin(0 {-tone_half} 2.46g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* Run 250 ns for the bias, then the window
* v_locm settles with a time constant of about 18 ns, and the drifting gain
* spreads each tone into the product bins, so the window starts where the
* iip3 bench starts its own.
.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n)
tran 5p 300n 0 5p
write curve_im3_pin.raw v(if_p) v(if_n)
.endc
.end
