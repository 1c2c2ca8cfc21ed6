* Quadrature mixer top

* The quadrature core with the bias, the four-phase LO path and each
* channel's followers.
.subckt mixer_iq rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n ibias vdd vss
xbias ibias vb_rf v_inj v_locm vb_sf vdd vss bias
xlo lo_p lo_n gate_ip gate_in gate_qp gate_qn v_locm vdd vss lo_quadrature
xcore rf_p rf_n gate_ip gate_in gate_qp gate_qn x_i y_i x_q y_q vb_rf v_inj vdd vss core_iq

* Followers of each channel
xbuffer_i x_i y_i if_i_p if_i_n vb_sf vdd vss if_buffer
xbuffer_q x_q y_q if_q_p if_q_n vb_sf vdd vss if_buffer

* Wire loads of the gate nodes, estimated
xwire_ip gate_ip vss cparasitic c=10f
xwire_in gate_in vss cparasitic c=10f
xwire_qp gate_qp vss cparasitic c=10f
xwire_qn gate_qn vss cparasitic c=10f
.ends mixer_iq
