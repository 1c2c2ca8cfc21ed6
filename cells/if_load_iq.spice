* Quadrature IF load

* The if_load of the mixer for one channel of the quadrature version. Each
* node takes the transconductor current for a quarter of the LO period twice,
* so it carries half the mixer's DC current, and RL can double at the same
* VRL. A 25 % commutation gives (4/pi) sin(pi/4) of the fundamental, 3 dB
* below the mixer's, and the doubled RL gains 6 dB. The injectors still take
* about 0.38 of the node current, near the mixer's share, so RL drops less and
* the rising node's injector runs short of VSD and compresses the channel
* before the quad and the transconductors leave saturation.
.subckt if_load_iq x y v_inj vdd vss

* Load resistors, 0.73 kohm for VRL 0.19 V at tt at the 0.26 mA they carry,
* which is half the core current less the injection plus one gate network's
* current
xload_x vdd x vss rppd w=4u l=11u b=0
xload_y vdd y vss rppd w=4u l=11u b=0

* Injectors, 0.15 mA each at tt (alpha 0.38 of the node's 0.39 mA), near the
* mixer's current density so that v_inj serves both loads, at L 0.5 um. The
* width is a compromise. At 100 um ss_cold compresses past the quad's
* headroom, and at 150 um the IIP3 at ff_cold falls to the -4 dBm limit.
xinject_x x gate_x vdd vdd sg13_lv_pmos w=125u l=0.5u ng=25 as=24.5p ad=24.5p ps=139.8u pd=139.8u
xinject_y y gate_y vdd vdd sg13_lv_pmos w=125u l=0.5u ng=25 as=24.5p ad=24.5p ps=139.8u pd=139.8u

* Gate networks, RB 2.7 kohm and RC 15.2 kohm keep k 0.15 at half the mixer's
* current, so the four networks of two loads draw what the mixer's two do from
* v_inj. The loop gain is 0.27 at tt with the channel's own quad switched.
xrb_x v_inj gate_x vss rppd w=1u l=10.2u b=0
xrc_x gate_x y vss rppd w=1u l=59u b=0
xrb_y v_inj gate_y vss rppd w=1u l=10.2u b=0
xrc_y gate_y x vss rppd w=1u l=59u b=0

* Limiters, anti-parallel diodes that stay off below one threshold across x-y
xclamp_x x x y vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp_y y y x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Pole capacitors, 0.87 pF from each node to vss
* Each node carries a common-mode pulse of the transconductor current at
* 4.8 GHz, which a capacitor across x-y would leave unfiltered. Two of these
* equal 0.43 pF across x-y for the differential IF, a pole near 230 MHz
* with the 1.57 kohm differential load.
xpole_x x vss cap_cmim w=24u l=24u
xpole_y y vss cap_cmim w=24u l=24u

* Wire loads, estimated
xwire_x x vss cparasitic c=20f
xwire_y y vss cparasitic c=20f
.ends if_load_iq
