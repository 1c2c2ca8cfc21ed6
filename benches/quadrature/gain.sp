gain: conversion gain of each channel at -30 dBm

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

* RF at 2.42 GHz, -30 dBm available from 100 ohm
vrf_p rf_source_p 0 sin(0 14.142m 2.42g)
vrf_n rf_source_n 0 sin(0 -14.142m 2.42g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.x_i) v(xdut.y_i) v(xdut.x_q) v(xdut.y_q) v(xdut.gate_ip) v(xdut.gate_in) v(xdut.gate_qp) v(xdut.gate_qn) v(xdut.v_locm) v(xdut.xlo.v_gate) v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(vdd) i(vdd)
tran 5p 110n 0 5p
write gain.raw v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.x_i) v(xdut.y_i) v(xdut.x_q) v(xdut.y_q) v(xdut.gate_ip) v(xdut.gate_in) v(xdut.gate_qp) v(xdut.gate_qn) v(xdut.v_locm) v(xdut.xlo.v_gate) v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(vdd) i(vdd)
.endc
.end
