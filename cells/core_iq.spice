* Quadrature mixer core

* The cell to be drawn: one transconductor pair shared by two quads, each with
* its own IF load.
.subckt core_iq rf_p rf_n gate_ip gate_in gate_qp gate_qn x_i y_i x_q y_q vb_rf v_inj vdd vss
xgm rf_p rf_n d_p d_n vb_rf vss rf_gm

* I channel
xquad_i x_i y_i d_p d_n gate_ip gate_in vss quad
xload_i x_i y_i v_inj vdd vss if_load_iq

* Q channel
xquad_q x_q y_q d_p d_n gate_qp gate_qn vss quad
xload_q x_q y_q v_inj vdd vss if_load_iq

* Wire loads, estimated
* rf_gm and quad carry none of their own, since the mixer's drawn core
* extraction does, so the drains that run to two quads get them here.
xwire_dp d_p vss cparasitic c=30f
xwire_dn d_n vss cparasitic c=30f
.ends core_iq
