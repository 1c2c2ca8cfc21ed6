* Switching quad

* Drains cross-connected so x takes rf_p through gate_p and rf_n through gate_n.
.subckt quad x y d_p d_n gate_p gate_n vss

* Switches, 120 um for VOV 0.07 V at the 0.75 mA of full current (VDSAT
* 0.15 V), minimum L for 2.4 GHz switching. The low overdrive lets the LO
* buffer swing the gates by about 0.12 V peak only, which keeps the conducting
* device's gate low and the device saturated up to compression.
xsw_px x gate_p d_p vss sg13_lv_nmos w=120u l=0.13u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u
xsw_py y gate_n d_p vss sg13_lv_nmos w=120u l=0.13u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u
xsw_ny y gate_p d_n vss sg13_lv_nmos w=120u l=0.13u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u
xsw_nx x gate_n d_n vss sg13_lv_nmos w=120u l=0.13u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u

* No estimated wire loads: the drawn core's extraction carries them
.ends quad
