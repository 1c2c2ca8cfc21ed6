* Quadrature mixer top

* One transconductor pair shared by two quads, each with its own IF load and
* followers.
.subckt mixer_iq rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n ibias vdd vss
xbias ibias vb_rf v_inj v_locm vb_sf vdd vss bias
xlo lo_p lo_n gate_ip gate_in gate_qp gate_qn v_locm vdd vss lo_quadrature
xgm rf_p rf_n d_p d_n vb_rf vss rf_gm

* I channel
xquad_i x_i y_i d_p d_n gate_ip gate_in vss quad
xload_i x_i y_i v_inj vdd vss if_load_iq
xbuffer_i x_i y_i if_i_p if_i_n vb_sf vdd vss if_buffer

* Q channel
xquad_q x_q y_q d_p d_n gate_qp gate_qn vss quad
xload_q x_q y_q v_inj vdd vss if_load_iq
xbuffer_q x_q y_q if_q_p if_q_n vb_sf vdd vss if_buffer

* Wire loads, estimated
* rf_gm and quad carry none of their own, since the drawn core's extraction
* does, so the drains that now run to two quads and the gate nodes get them here.
xwire_dp d_p vss cparasitic c=30f
xwire_dn d_n vss cparasitic c=30f
xwire_ip gate_ip vss cparasitic c=10f
xwire_in gate_in vss cparasitic c=10f
xwire_qp gate_qp vss cparasitic c=10f
xwire_qn gate_qn vss cparasitic c=10f
.ends mixer_iq
