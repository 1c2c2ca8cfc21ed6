* Mixer core

* The drawn cell: transconductors, quad and IF load.
.subckt core rf_p rf_n gate_p gate_n x y vb_rf v_inj vdd vss
xgm rf_p rf_n d_p d_n vb_rf vss rf_gm
xquad x y d_p d_n gate_p gate_n vss quad
xload x y v_inj vdd vss if_load
.ends core
