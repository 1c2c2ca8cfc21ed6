* RF transconductor

* Pseudo-differential common-source pair with no tail, so the full
* 1.14 V stack is left for the quad and the IF swing.
.subckt rf_gm rf_p rf_n d_p d_n vb_rf vss

* Input couplers, 1.0 pF with the 5 kohm feed gives a 5 ns bias time constant
xcouple_p rf_p gate_p cap_cmim w=26u l=26u
xcouple_n rf_n gate_n cap_cmim w=26u l=26u

* Gate feeds from vb_rf, 5 kohm is 50 times the source so the gate sees all of it
xfeed_p gate_p vb_rf vss rppd w=0.5u l=9.3u b=0
xfeed_n gate_n vb_rf vss rppd w=0.5u l=9.3u b=0

* Transconductors, 0.75 mA each at gm/ID 8.6 (gm 6.4 mS, VDSAT 0.22 V), 24 unit
* fingers against the eight-finger reference in bias at 37.5 uA a finger; the
* lower VDS here takes back the rest of the 3:1 ratio
xgm_p d_p gate_p vss vss sg13_lv_nmos w=24u l=0.13u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u
xgm_n d_n gate_n vss vss sg13_lv_nmos w=24u l=0.13u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u

* No estimated wire loads: the drawn core's extraction carries them
.ends rf_gm
