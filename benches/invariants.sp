invariants: saturation and latching under a -14 dBm burst

* Take the levels above the leaf cells
.include cells/core.spice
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

* Burst of -14 dBm at 2.42 GHz from 100 ns to 300 ns
* The second source cancels the first after 484 whole RF periods, so both
* edges of the burst start from zero phase.
vburst_p rf_source_p stop_p sin(0 89.231m 2.42g 100n)
vstop_p stop_p 0 sin(0 -89.231m 2.42g 300n)
vburst_n rf_source_n stop_n sin(0 -89.231m 2.42g 100n)
vstop_n stop_n 0 sin(0 89.231m 2.42g 300n)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n) v(xdut.x) v(xdut.y) v(xdut.gate_p) v(xdut.gate_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n)
save @n.xdut.xcore.xgm.xgm_p.nsg13_lv_nmos[vdss] @n.xdut.xcore.xgm.xgm_n.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xquad.xsw_px.nsg13_lv_nmos[vdss] @n.xdut.xcore.xquad.xsw_py.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xquad.xsw_ny.nsg13_lv_nmos[vdss] @n.xdut.xcore.xquad.xsw_nx.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xquad.xsw_px.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xsw_py.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xquad.xsw_ny.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xsw_nx.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xload.xclamp_x.nsg13_lv_nmos[ids] @n.xdut.xcore.xload.xclamp_y.nsg13_lv_nmos[ids]
tran 5p 440n 0 5p
write invariants.raw all
.endc
.end
