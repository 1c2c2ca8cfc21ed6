p1db: input compression at 2.42 GHz in one stepped run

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

* RF at 2.42 GHz whose level steps once a window
* -30 dBm up to 110 ns as the reference, then -14, -11, -9, -8, -7 and -6 dBm
* for 55 ns each, every step a 1 ns ramp of the half amplitude. The
* last level is repeated at 1 us, since pwl carries its last slope onward.
brf_p rf_source_p 0 v = pwl(time, 0, 14.1421e-3, 110e-9, 14.1421e-3, 111e-9, 89.2308e-3, 165e-9, 89.2308e-3,
+ 166e-9, 126.0419e-3, 220e-9, 126.0419e-3, 221e-9, 158.6774e-3, 275e-9, 158.6774e-3,
+ 276e-9, 178.0389e-3, 330e-9, 178.0389e-3, 331e-9, 199.7630e-3, 385e-9, 199.7630e-3,
+ 386e-9, 224.1377e-3, 1e-6, 224.1377e-3) * sin(2 * pi * 2.42e9 * time)
erf_n rf_source_n 0 rf_source_p 0 -1
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_source_p) v(rf_source_n)
tran 5p 440n 0 5p
write p1db.raw v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_source_p) v(rf_source_n)
.endc
.end
