* Resistive-load comparison mixer

* The product's mixer with the injectors, gate networks and limiters taken
* out of the IF load. Used by the resistive bench alone, which also makes
* rf_gm_schematic and quad_schematic from cells/ at run time, so that the
* comparison never uses a drawn core.

.subckt if_load_resistive x y vdd vss

* Load resistors, 0.31 kohm for the product's IF DC level at the full node current
xload_x vdd x vss rppd w=4u l=4.5u b=0
xload_y vdd y vss rppd w=4u l=4.5u b=0

* IF pole capacitor, as in the product
xpole x y cap_cmim w=17u l=17u

* Wire loads, as in the product
xwire_x x vss cparasitic c=30f
xwire_y y vss cparasitic c=30f
.ends if_load_resistive

.subckt core_resistive rf_p rf_n gate_p gate_n x y vb_rf vdd vss
xgm rf_p rf_n d_p d_n vb_rf vss rf_gm_schematic
xquad x y d_p d_n gate_p gate_n vss quad_schematic
xload x y vdd vss if_load_resistive
.ends core_resistive

.subckt mixer_resistive rf_p rf_n lo_p lo_n if_p if_n ibias vdd vss
xbias ibias vb_rf v_inj v_locm vb_sf vdd vss bias
xlo lo_p lo_n gate_p gate_n v_locm vdd vss lo_buffer
xcore rf_p rf_n gate_p gate_n x y vb_rf vdd vss core_resistive
xbuffer x y if_p if_n vb_sf vdd vss if_buffer
.ends mixer_resistive
