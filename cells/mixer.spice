* Mixer top

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
xbias ibias vb_rf v_inj v_locm vb_sf vdd vss bias
xlo lo_p lo_n gate_p gate_n v_locm vdd vss lo_buffer
xcore rf_p rf_n gate_p gate_n x y vb_rf v_inj vdd vss core
xbuffer x y if_p if_n vb_sf vdd vss if_buffer
.ends mixer
