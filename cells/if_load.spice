* IF load with current injection

* Each injector sources current into its own node and is steered by the
* opposite node through a resistive divider, k = RB/(RB + RC).
.subckt if_load x y v_inj vdd vss

* Load resistors, 0.44 kohm for VRL 0.21 V at tt at the 0.48 mA they carry,
* which is the core current less the injection plus one gate network's current
xload_x vdd x vss rppd w=4u l=6.5u b=0
xload_y vdd y vss rppd w=4u l=6.5u b=0

* Injectors, 0.31 mA each at tt (0.41 of the core current) at gm/ID 12,
* L 0.5 um for gm/gds 45, so the replica at VSD = VSG stays close
xinject_x x gate_x vdd vdd sg13_lv_pmos w=225u l=0.5u ng=45 as=43.5p ad=43.5p ps=247.4u pd=247.4u
xinject_y y gate_y vdd vdd sg13_lv_pmos w=225u l=0.5u ng=45 as=43.5p ad=43.5p ps=247.4u pd=247.4u

* Gate networks, RB 1.35 kohm and RC 7.6 kohm give k 0.15 with 30 uA each and
* load each node with 9 kohm only
xrb_x v_inj gate_x vss rppd w=1u l=4.9u b=0
xrc_x gate_x y vss rppd w=1u l=29u b=0
xrb_y v_inj gate_y vss rppd w=1u l=4.9u b=0
xrc_y gate_y x vss rppd w=1u l=29u b=0

* Limiters, anti-parallel diodes that stay off below one threshold across x-y
xclamp_x x x y vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp_y y y x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* IF pole capacitor, 0.43 pF across x and y. Across the 1 kohm differential
* load alone it would set a pole near 360 MHz, but with the quad's drain
* capacitance and the injectors the whole mixer with the 60 um quad and the
* short followers was 3 dB down near 140 MHz (runs/curves/gain_vs_if.csv, tt)
xpole x y cap_cmim w=17u l=17u

* No estimated wire loads: the drawn core's extraction carries them
.ends if_load
