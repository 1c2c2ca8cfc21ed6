* Switching quad

* Drains cross-connected so x takes rf_p through gate_p and rf_n through gate_n.
.subckt quad x y d_p d_n gate_p gate_n vss

* Switches, 0.75 mA at full current with VDSAT 0.17 V, minimum L for 2.4 GHz
* switching. 60 um rather than the 119 um that VOV 0.07 V would need, which
* halves the LO buffer's load; the crossing replica in bias sets v_locm for it.
xsw_px x gate_p d_p vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xsw_py y gate_n d_p vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xsw_ny y gate_p d_n vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xsw_nx x gate_n d_n vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u

* No estimated wire loads: the drawn core's extraction carries them
.ends quad
