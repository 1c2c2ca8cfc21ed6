feedthrough: LO line at each channel's IF output

* Take the levels above the leaf cells
.include cells/lo_quadrature.spice
.include cells/core_iq.spice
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

* RF terminated, no signal
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.v_locm)
tran 5p 40n 0 5p
write feedthrough.raw v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.v_locm)
.endc
.end
