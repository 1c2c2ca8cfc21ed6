* LO limiter

* Three inverters, so the output is the input's complement. The second stage
* is small, so the first stage swings nearly rail to rail at the slow hot
* corner, and both share the P/N ratio of 2, so each stage trips at the
* mean of the one before and the duty cycle stays at 50 %.
.subckt lo_limiter in out vdd vss

* Bias the first stage at its trip point
* 20 kohm from output to input, as in lo_buffer, sets the polyphase node's
* DC level and loads it by about 1.1 kohm after the Miller gain
xfeedback first in vss rppd w=0.5u l=39u b=0

* Square up the sine
* 4/8 um as in lo_buffer's first stage, gain 17 at the trip point
xn1 first in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp1 first in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xw1 first vss cparasitic c=2f

* Limit
* 4/8 um, the first stage's own size, at fanout 1
xn2 second first vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp2 second first vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xw2 second vss cparasitic c=2f

* Drive two NAND inputs
* 8/16 um at fanout 2, into 64 um of NAND gate at fanout 2.7
xn3 out second vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp3 out second vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xw3 out vss cparasitic c=5f
.ends lo_limiter
