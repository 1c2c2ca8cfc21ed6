* Quadrature LO generator

* Four 25 % phases at 2.4 GHz for two quads. With i and q the limited I and Q
* phases (q leads i by 90 degrees), i.q drives the I quad's gate_p, the
* complementary ib.qb its gate_n, ib.q the Q quad's gate_p and i.qb its
* gate_n, so the Q channel's LO leads the I channel's by 90 degrees.
.subckt lo_quadrature lo_p lo_n gate_ip gate_in gate_qp gate_qn v_locm vdd vss

* Split the LO into I and Q
xpolyphase lo_p lo_n i_p i_n q_p q_n vss polyphase

* Limit each phase
* A limiter inverts, so the chain from i_p gives ib.
xlimit_ip i_p ib vdd vss lo_limiter
xlimit_in i_n i vdd vss lo_limiter
xlimit_qp q_p qb vdd vss lo_limiter
xlimit_qn q_n q vdd vss lo_limiter

* Gate the quarter phases
* Each pulse starts on the NAND input nearer its output and ends on the other,
* so every gate switches through the same path and the four widths match.
xphase_ip i q gate_ip v_gate vdd vss phase_gate
xphase_in ib qb gate_in v_gate vdd vss phase_gate
xphase_qp q ib gate_qp v_gate vdd vss phase_gate
xphase_qn qb i gate_qn v_gate vdd vss phase_gate

* Set the gate level below v_locm
* A 25 % pulse of swing S whose mean is held at the feed level rises about
* 0.7 S above it, against S/2 for the mixer's gate around v_locm. The
* divider (6.4 kohm over 96 kohm, 8.6 uA from v_locm) sets the feed 55 mV
* below v_locm at tt, so the conducting gate reaches about v_locm + 0.15 V
* with the 120 um quad, and the gates hand over near v_locm. The top is
* 12.5 um rather than 15 um so that the transconductors and the quad keep
* about equal margins at ss_cold's compression point.
xlevel_top v_locm v_gate vss rppd w=0.5u l=12.5u b=0
xlevel_bottom v_gate vss vss rppd w=0.5u l=188u b=0

* Decouple the level
* The four feeds return the gates' kick at the LO's start through the
* divider and v_locm, with a time constant of about 24 ns at tt, so the
* decoupling capacitor is kept small. The four pulses add to a nearly
* constant current, so v_gate needs little.
xdecouple v_gate vss cap_cmim w=10.8u l=10.8u

* Wire loads, estimated
xwire_i i vss cparasitic c=10f
xwire_ib ib vss cparasitic c=10f
xwire_q q vss cparasitic c=10f
xwire_qb qb vss cparasitic c=10f
xwire_gate v_gate vss cparasitic c=10f
.ends lo_quadrature
