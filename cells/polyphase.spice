* LO polyphase network

* The first stage is a series RC and a series CR from each LO input. Their
* outputs differ by exactly 90 degrees at every frequency, and their
* amplitudes match only where R C = 1/(2 pi 2.4 GHz), so an rppd or cap_cmim
* corner leaves an amplitude error that the limiters would turn into a skew
* between the I and Q edges. The second stage, a four-phase RC stage at the
* same frequency, passes the wanted sequence and rejects the error's opposite
* sequence by (1 - w R C)/(1 + w R C), which cuts a 20 % corner's error by
* about 10.
.subckt polyphase lo_p lo_n i_p i_n q_p q_n vss

* Couple the LO into the network
* 0.87 pF is 76 ohm at 2.4 GHz, a small common lead on both outputs
xcin_p lo_p in_p cap_cmim w=24u l=24u
xcin_n lo_n in_n cap_cmim w=24u l=24u

* Lowpass branch of the first stage
* 330 ohm with 0.2 pF gives R C = 1/(2 pi 2.4 GHz) at tt
xri_p in_p first_ip vss rppd w=2u l=2.3u b=0
xri_n in_n first_in vss rppd w=2u l=2.3u b=0
xci_p first_ip vss cap_cmim w=11.5u l=11.5u
xci_n first_in vss cap_cmim w=11.5u l=11.5u

* Highpass branch of the first stage
* The shunt resistor joins first_qp to first_qn with twice the value, which
* is 330 ohm to the differential midpoint and carries no DC, so the limiters'
* own self-bias sets the level of every node.
xcq_p in_p first_qp cap_cmim w=11.5u l=11.5u
xcq_n in_n first_qn cap_cmim w=11.5u l=11.5u
xrq_a first_qp q_mid vss rppd w=2u l=2.3u b=0
xrq_b q_mid first_qn vss rppd w=2u l=2.3u b=0

* Second stage, each output fed by R from its own phase and by C from the
* phase 90 degrees behind it
* 0.66 kohm and 97 fF (2.5 GHz), twice the first stage's impedance so that it loads
* the first stage lightly
xr2_ip first_ip i_p vss rppd w=1u l=2.3u b=0
xr2_qp first_qp q_p vss rppd w=1u l=2.3u b=0
xr2_in first_in i_n vss rppd w=1u l=2.3u b=0
xr2_qn first_qn q_n vss rppd w=1u l=2.3u b=0
xc2_ip first_qn i_p cap_cmim w=8u l=8u
xc2_qp first_ip q_p cap_cmim w=8u l=8u
xc2_in first_qp i_n cap_cmim w=8u l=8u
xc2_qn first_in q_n cap_cmim w=8u l=8u

* Wire loads, estimated
xwire_ip i_p vss cparasitic c=3f
xwire_in i_n vss cparasitic c=3f
xwire_qp q_p vss cparasitic c=3f
xwire_qn q_n vss cparasitic c=3f
.ends polyphase
