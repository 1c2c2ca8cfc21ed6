resistive: gain over a resistive-load version

* Take the levels above the leaf cells, and the comparison mixer
.include cells/core.spice
.include cells/mixer.spice
.include benches/resistive_load.spice

* Product mixer and comparison mixer, each with its own sources and load
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
xres res_rf_p res_rf_n res_lo_p res_lo_n res_if_p res_if_n res_ibias vdd 0 mixer_resistive
vdd vdd 0 {vdd}
ibias vdd ibias 50u
ires vdd res_ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p
rres_load res_if_p res_if_n 10k
cres_load res_if_p res_if_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm, into each mixer
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
rres_lo_p lo_source_p res_lo_p 50
rres_lo_n lo_source_n res_lo_n 50

* RF at 2.42 GHz, -30 dBm available from 100 ohm, into each mixer
vrf_p rf_source_p 0 sin(0 14.142m 2.42g)
vrf_n rf_source_n 0 sin(0 -14.142m 2.42g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
rres_rf_p rf_source_p res_rf_p 50
rres_rf_n rf_source_n res_rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n) v(res_if_p) v(res_if_n) v(xdut.x) v(xres.x)
tran 5p 110n 0 5p
write resistive.raw v(if_p) v(if_n) v(res_if_p) v(res_if_n) v(xdut.x) v(xres.x)
.endc
.end
