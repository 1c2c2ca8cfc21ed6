* LO buffer

.subckt lo_buffer lo_p lo_n gate_p gate_n v_locm vdd vss

* Each phase is a coupled, self-biased inverter, two tapered inverters and a
* cap_cmim divider onto the quad gate node. A chain inverts three times, so the
* chain fed by lo_n drives gate_p and the chain fed by lo_p drives gate_n, which
* keeps gate_p in phase with lo_p.

* The divider assumes 260 fF of quad gate per node, two sg13_lv_nmos
* 120u/0.13u with the gate at 0.9 V, from a 2.4 GHz small-signal run (214 fF
* at 0.7 V, 309 fF at 1.1 V). The two cap_cmim parts carry 59 % of the node
* capacitance.

* Edge, swing and duty figures below come from tests/cases/lo_buffer_bench.sp
* at tt, and the first-stage gain (gm over gds) from the block's DC operating
* point with the bench's load.
* Junction areas and perimeters repeat the kit formulas for as = 0 with
* z1 = 0.34 um and z2 = 0.38 um. The cparasitic instances are estimated wire
* loads.

* Couple lo_p into its chain
* 152 fF, eight times the first stage's input capacitance, passes 89 % of the LO
xcin_p lo_p in_p cap_cmim w=10u l=10u

* Bias the first stage at its trip point
* 20 kOhm, at most 3.4 ns with the coupler
xrf_p first_p in_p vss rppd w=0.5u l=39u b=0

* Square up the sine
* gain 17 at the 0.61 V trip point with 94 uA quiescent
* P/N 2:1 as the PMOS carries half the current per micron
xn1_p first_p in_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp1_p first_p in_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xw1_p first_p vss cparasitic c=2f

* Sharpen the edges
* 2.1 times the first stage, cuts its 99 ps edges to 69 ps
xn2_p second_p first_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 17.6u instead of 16u raises the trip point slightly and sets 50 % duty at the gate node.
* It offsets the early v_locm crossing of rising gate edges, which the quad's
* gate capacitance causes by growing with voltage.
xp2_p second_p first_p vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u
xw2_p second_p vss cparasitic c=3f

* Drive the divider
* 1.9 times the second stage, sets 43 ps rise and 37 ps fall at the gate node
* through the divider's 118 fF
xn3_p third_p second_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xp3_p third_p second_p vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xw3_p third_p vss cparasitic c=5f

* Divide onto gate_n
* 118 fF series and about 254 fF shunt give 0.12 V peak at tt with 260 fF of
* quad gate. With bcs capacitors every cap_cmim shrinks and the quad gate does
* not, so the swing falls to about 0.10 V, which the 120 um quad still needs
* when hot. A larger swing moves compression out at the cold corners, where the
* quad and the transconductors then leave saturation first.
xcs_p third_p gate_n cap_cmim w=8.8u l=8.8u
xcsh_p gate_n vss cap_cmim w=13u l=13u
xwg_p gate_n vss cparasitic c=5f

* Set the gate_n level to v_locm
* 20 kOhm, about 15 ns with the divider and the quad gate, under 2 % droop in
* a half LO period
xrg_p v_locm gate_n vss rppd w=0.5u l=39u b=0

* Couple lo_n into its chain
xcin_n lo_n in_n cap_cmim w=10u l=10u

* Bias the first stage at its trip point
xrf_n first_n in_n vss rppd w=0.5u l=39u b=0

* Square up the sine
xn1_n first_n in_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp1_n first_n in_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xw1_n first_n vss cparasitic c=2f

* Sharpen the edges
xn2_n second_n first_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp2_n second_n first_n vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=8 as=4.004p ad=3.344p ps=25.64u pd=20.64u
xw2_n second_n vss cparasitic c=3f

* Drive the divider
xn3_n third_n second_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xp3_n third_n second_n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xw3_n third_n vss cparasitic c=5f

* Divide onto gate_p
xcs_n third_n gate_p cap_cmim w=8.8u l=8.8u
xcsh_n gate_p vss cap_cmim w=13u l=13u
xwg_n gate_p vss cparasitic c=5f

* Set the gate_p level to v_locm
xrg_n v_locm gate_p vss rppd w=0.5u l=39u b=0

.ends lo_buffer
