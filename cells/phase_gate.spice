* Quarter-phase gate

* An AND of two limited LO phases 90 degrees apart, made of a NAND and the
* inverter that drives a quad gate node through a cap_cmim divider.
.subckt phase_gate a b gate v_gate vdd vss

* NAND the two phases
* Series NMOS at twice the inverter width, 16 um each, pull down like the
* 8 um second limiter stage and drive the 16/32 um driver at fanout 2
xna nand a stack vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xnb stack b vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xpa nand a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xpb nand b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xw1 nand vss cparasitic c=3f

* Drive the divider
* 16 um NMOS as in lo_buffer's third stage. A pulse starts on the rising
* edge of this stage and the one before it ends on a falling edge, so the
* PMOS sets the overlap of adjacent phases. At 32 um the overlap was 12 to
* 29 ps over the corners, and at 24 um it is 7 to 22 ps.
xn2 drive nand vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xp2 drive nand vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xw2 drive vss cparasitic c=5f

* Divide onto the quad gate node
* 118 fF series and 177 fF shunt with the 260 fF gate of the 120 um quad
* give 0.29 V peak to peak at tt
xcs drive gate cap_cmim w=8.8u l=8.8u
xcsh gate vss cap_cmim w=10.8u l=10.8u
xwg gate vss cparasitic c=5f

* Set the gate level
* 10 kohm, about 4 ns with the divider. The feed must be this fast because
* the drive's mean falls from mid-rail at the operating point to a quarter of
* the supply once the LO runs, which kicks the gate node down by about 80 mV.
xrg v_gate gate vss rppd w=0.5u l=19.3u b=0
.ends phase_gate
