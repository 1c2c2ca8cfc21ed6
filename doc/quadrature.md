## Quadrature version

The quadrature version, mixer_iq, gives an I and a Q output from one RF input. One rf_gm pair feeds two quads, each with its own IF load and followers, and a transistor-level LO path turns the 2.4 GHz LO into four 25 % phases. Each transconductor drain is handed from one quad switch to the next once a quarter period, so it always sees a conducting switch. The rf_gm, quad, bias and if_buffer blocks are the mixer's own cells, used unchanged.

```
   lo_p/lo_n ──► polyphase ──► 4 limiters ──► 4 phase gates ──► gate_ip gate_in gate_qp gate_qn
   (cap_cmim    (RC-CR, then   (self-biased   (NAND, driver,
    couplers)    a four-phase   first stage,   cap_cmim divider,
                 stage)         3 inverters)   feed from v_gate)
   rf_p/rf_n ──► rf_gm ──► d_p, d_n ──► quad I ──► if_load_iq ──► if_buffer ──► if_i_p / if_i_n
                                   └──► quad Q ──► if_load_iq ──► if_buffer ──► if_q_p / if_q_n
   ibias ──► bias (the mixer's) ──► vb_rf, v_inj, v_locm, vb_sf
```

### Ports

| port | direction | level | notes |
|---|---|---|---|
| rf_p, rf_n | in | AC-coupled inside | from a 100 Ω differential source |
| lo_p, lo_n | in | AC-coupled inside | 2.40 GHz, 0 dBm available from 100 Ω differential |
| if_i_p, if_i_n | out | DC 0.36 V at tt | I channel, into 10 kΩ ∥ 1 pF differential |
| if_q_p, if_q_n | out | DC 0.36 V at tt | Q channel, into 10 kΩ ∥ 1 pF differential, 90° behind I for an RF above the LO |
| ibias | in | 50 µA sunk to vss | as in the mixer |
| vdd, vss | supply | 1.14 to 1.26 V | −20 to 85 °C |

### Blocks

| block | file | contents |
|---|---|---|
| polyphase | cells/polyphase.spice | 0.87 pF cap_cmim couplers, an RC-CR stage of 330 Ω and 0.2 pF (2.40 GHz at tt), then a four-phase RC stage of 0.66 kΩ and 97 fF (2.48 GHz) |
| lo_limiter | cells/lo_limiter.spice | three inverters, 4/8, 4/8 and 8/16 µm, the first self-biased through 20 kΩ as in lo_buffer |
| phase_gate | cells/phase_gate.spice | a NAND of 16 µm devices, a 16/24 µm driver, a 118 fF series and 177 fF shunt cap_cmim divider onto the quad gate, and a 10 kΩ feed from v_gate |
| lo_quadrature | cells/lo_quadrature.spice | the polyphase network, four limiters, four phase gates and the v_gate divider from v_locm |
| if_load_iq | cells/if_load_iq.spice | 0.73 kΩ rppd loads, 125/0.5 µm PMOS injectors, RB 2.7 kΩ and RC 15.2 kΩ gate networks (k = 0.15), the mixer's limiters, 0.87 pF cap_cmim from each node to vss |
| mixer_iq | cells/mixer_iq.spice | the top level, with estimated wire loads on the transconductor drains and the quad gates |

A single RC-CR stage keeps I and Q exactly 90° apart but matches their amplitudes only at its centre frequency, and the limiters turn an amplitude error into a skew between the I and Q edges. The second, four-phase stage rejects that error's opposite sequence, so an rppd or cap_cmim corner costs a few tenths of a dB of I/Q gain error instead of 1.5 dB. Each phase gate makes the AND of two limited phases 90° apart. i·q drives the I quad's gate_p, ib·qb its gate_n, q·ib the Q quad's gate_p and qb·i its gate_n. Every pulse starts on the NAND input next to the output and ends on the other one, so all four gates switch through the same path. The driver's PMOS is narrower than 2:1, which sets how much adjacent phases overlap.

Each IF node takes the transconductor current for a quarter period twice, so it carries half the mixer's DC current, and RL could double at the mixer's VRL. The 25 % commutation gives (4/π)·sin(π/4) of the fundamental, 3 dB below the mixer's, and the doubled RL gains 6 dB. The injectors carry 0.15 mA each at tt, 0.38 of the node current and close to the mixer's share, and the gate networks keep k = 0.15 at twice the mixer's resistance, so the four networks draw from v_inj what the mixer's two draw. RL is 0.73 kΩ and drops 0.19 V at tt, in a copy of the gain deck on commit 5e9fab6. As in the mixer, the injector on the rising node runs short of VSD at large signals and compresses the channel before the quad and the transconductors leave saturation. The injectors' width is a compromise between the corners. At 100 µm ss_cold compresses beyond the quad's headroom, and at 150 µm the IIP3 at ff_cold falls to its limit (doc/failures.md). Each node also carries a common-mode current pulse at 4.8 GHz, which a capacitor across x and y would not filter, so each node has 0.87 pF to vss.

The quad gate level is set from the conducting high level. A 25 % pulse whose mean is held at the feed level rises about 0.7 of its swing above it, against half the swing for the mixer's gate around v_locm. v_gate is therefore a divider of v_locm (6.4 kΩ over 96 kΩ) that sits 55 mV below v_locm at tt, and the conducting gate reaches v_locm plus about half the swing, as in the mixer. In `signoff sim signoff/quadrature.toml gain --corner tt -j 1` on commit 5e9fab6 the gates swing from 0.754 to 1.040 V with v_locm at 0.888 V.

### Results

The figures in this section up to the Benches heading come from one run of `signoff run signoff/quadrature.toml` on commit 3f43f6e, on an earlier circuit with the 60 µm quad, and the end of this page gives the present figures. That run took 15 minutes 3 s with the configuration's runs in parallel on a machine that other simulations shared. The same configuration in `bash .ci/run` on a clean clone of commit 21aed01 printed the same figures for every row and for the I/Q errors and overlaps. The configuration is of kind models and simulates every block as a schematic with junction areas and estimated wire loads, so signoff labels each row "met on the schematic". It ended SIGNOFF PASS. The corners are the mixer's four, and the worst corner is the worst of tt, ss_cold, ss_hot and ff_cold.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| gain_i: I channel conversion gain at −30 dBm | ≥ 6 dB | 8.69 dB | 8.37 dB | ss_hot |
| gain_q: Q channel conversion gain at −30 dBm | ≥ 6 dB | 8.69 dB | 8.25 dB | ss_hot |
| iip3: two tones at 2.44 and 2.46 GHz, worse channel and side | ≥ −4 dBm | +2.74 dBm | +0.66 dBm | ss_hot |
| p1db: input 1-dB compression, worse channel | ≥ −14 dBm | −8.13 dBm | −9.84 dBm | ss_hot |
| power: supply power, LO path included | ≤ 12 mW | 11.27 mW | (tt only) | |
| loop_gain: largest over five quad states and both channels | < 0.8 | 0.100 | 0.101 | ff_cold |
| settle: bias settled after a 10 µs supply ramp | ≤ 1 µs | 0.08 µs | 0.08 µs | tt, ss_cold, ss_hot |
| saturation: least VDS − VDSAT at −14 dBm | ≥ 0 mV | 92.7 mV | 67.9 mV | ss_hot |
| no_latch: IF DC shift 100 ns after a −14 dBm burst | ≤ 5 mV | 0.000 mV | 0.000 mV | every corner |

The saturation row takes the lesser of two margins. At ss_hot the transconductors keep 91.1 mV over the LO cycle and the conducting quad device 67.9 mV, and at tt 92.7 mV and 142.4 mV. The IIP3 figure is the worse third-order product at −25 dBm per tone. Its bench refuses a figure if either product at −30 dBm per tone stands less than 20 dB above the single tone's leak, or if either product's slope between −30 and −25 dBm lies outside 2.6 to 3.4. Over both channels and four corners the margins were 30.1 to 46.9 dB and the slopes 3.01 to 3.20. The power figure is taken from the gain run, with −30 dBm of RF present.

The gain bench also prints three figures that have no row.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| I/Q gain error, I over Q | 0.001 dB | 0.236 dB | 0.113 dB | 0.088 dB |
| I/Q phase error, from 90° | 0.020° | 0.221° | 0.134° | 0.046° |
| least overlap of adjacent phases at the quad gates | 9.7 ps | 22.2 ps | 14.1 ps | 7.3 ps |

The overlap is taken at each gate's own half-way level, over every hand-over of the 50 ns window, and a negative figure would be a gap. The node gain across x and y is 3.53 at tt, against the mixer's 3.54, and the largest loop gain comes with the channel's own quad switched.

### Benches

The quadrature benches are in benches/quadrature/ and instantiate mixer_iq with both channels loaded by 10 kΩ ∥ 1 pF. The transient step is limited to 5 ps. To keep the run time down, the IIP3 bench steps its stimulus within a transient instead of running one transient a level, and checks the source's level in every window against the level intended. The P1dB is the compression point that the invariants bench finds on the worse channel.

The iip3 bench is a command, benches/quadrature/iip3.py, and shares benches/two_tone.py with the mixer's. Its first pair is −30 and −25 dBm per tone, and while either channel refuses a pair it steps both tones down by 5 dB to a lower level of −45 dBm at the least, with one more transient a step. It prints the pair it used and fails if no pair qualifies. At tt, in `signoff sim signoff/quadrature.toml iip3 --corner tt`, the first pair qualified and gave +2.736 dBm, the figure of the deck it replaced.

| bench | rows | stimulus | time at tt in the run above |
|---|---|---|---|
| gain | gain_i, gain_q, power | −30 dBm at 2.42 GHz, 110 ns | 159 s |
| iip3 | iip3 | one tone at −30 dBm, a second tone joining at 250 ns, both raised to −25 dBm at 325 ns, windows from 200, 275 and 350 ns, then 5 dB lower pairs while refused | 455 s |
| loopgain | loop_gain | .ac with each channel's injector gates broken and driven in antiphase, in five quad states | 3 s |
| startup | settle | 10 µs ramp of vdd and ibias, LO started at the ramp's end, 0.3 µs after it | 313 s |
| invariants | p1db, saturation, no_latch, sink_saturation | the mixer's burst staircase from −14 dBm to the worse channel's compression point | 1122 s at ss_hot, schematic, 9 bursts |

The times are wall-clock times in the sign-off run, where up to eight of the configuration's runs shared the machine with other simulations. Three of the benches take longer than the 3 minutes that the plan allows a bench at one corner, because mixer_iq has twice the mixer's LO path and a second channel. `make test` runs this configuration after the mixer's, so CI grows by about the 15 minutes that the run took here.

The startup record was later cut from 0.35 µs to 0.3 µs after the ramp, and its post script now fails if any quantity still drifts over the final 100 ns by more than a tenth of its 1% band. `signoff sim signoff/quadrature.toml startup --corner tt` took 280 s before that change and 209 s after it, one or two runs at a time on a shared machine, and printed the same settling times, 0.08 µs in all. The iip3 command runs the same transient as the deck it replaced, and took 316 s at tt in such a run. The iip3 staircase was left as it is. Each is one transient whose windows start as soon as the LO's settling allows, and 98% of the iip3 run's time steps at tt were already shorter than the 5 ps limit, so a longer limit would save little.

The gain bench's window starts at 60 ns while the quad gate level and v_locm still settle from the LO start, and it prints v_locm_drift_mv and v_gate_drift_mv across its window. In 310 ns runs of the gain stimulus (a copy of benches/quadrature/gain.sp run with `signoff sim`) the window from 60 ns read the gain 0.015 dB (I) and 0.012 dB (Q) above the window from 260 ns at tt, with drifts of −1.9 mV and −4.4 mV, and 0.020 and 0.024 dB above at ss_cold, with −2.4 mV and −6.1 mV. The I/Q gain error moved by 0.004 dB at ss_cold. The long run was not made at ss_hot or ff_cold. Against the 6 dB rows, which the worst channel meets by 2.25 dB, that is small, so the window stays at 60 ns.

You can run every quadrature bench at tt with `make sim-quadrature`.

The loopgain bench flattens mixer_iq with measure/netlist.py, breaks each injector's gate behind a 1 GH choke, drives the broken gates of one channel in antiphase through 1 F, and reads that channel's return at 1 kHz. It repeats this for each channel in five quad states: the LO terminated, and each of the four gates held 0.2 V above v_locm with the other three 0.2 V below it. A channel whose quad is held off carries no quad current, and its loop gain is then the smallest (0.007 at tt).

The invariants bench saves VDSAT and the current of each transconductor and each of the eight switches, and VDSAT of the four follower sinks. At each instant it takes, of the four switches on a transconductor drain, the one with the largest current as the conducting device. It runs the mixer's burst staircase (benches/bursts.py) and stops on the channel that compresses first.

With the 125 µm injectors, `signoff sim signoff/quadrature.toml invariants --corner CORNER -j 1` on commit 5e9fab6 gave the figures below and no latch residue at any corner. Each corner compresses while the quad, the transconductors and the follower sinks are still saturated.

| corner | compression | saturation | set by | follower sinks |
|---|---|---|---|---|
| tt | −11.91 dBm | 100.5 mV | transconductors | 304.5 mV |
| ss_cold | −7.61 dBm | 15.0 mV | transconductors, with the quad at 17.0 mV | 62.0 mV |
| ss_hot | −12.39 dBm | 113.4 mV | transconductors | 229.6 mV |
| ff_cold | −12.05 dBm | 88.6 mV | transconductors | 402.9 mV |

The earlier compression costs linearity, and the IIP3 row keeps about 1 dB at ff_cold. `signoff sim signoff/quadrature.toml BENCH --corner CORNER -j 1` on the same circuit, which the later commits leave unchanged, gave the figures below for the other rows. The power row, bounded at tt only, read 11.21 mW there. The feedthrough bench gave −57.955 dBc at the worst of its 20 seeds at tt, and the startup bench 0.08 µs at tt. The largest I/Q errors were 0.252 dB and 0.334°, both at ss_cold.

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain, worse channel | 9.379 dB | 9.150 dB | 8.719 dB | 9.479 dB |
| iip3 | −2.589 dBm | +2.633 dBm | −2.975 dBm | −3.018 dBm |
| p1db | −12.017 dBm | −7.647 dBm | −12.438 dBm | −12.137 dBm |
| loop_gain | 0.274 | 0.216 | 0.282 | 0.275 |

The quadrature version shares bias.spice with the mixer. Its v_locm level and injection sink changed to restore the mixer's gain at the crossings, and later its injection replica moved onto a resistor tap to hold the mixer's IIP3 at the fast hot corners. In the clean-clone CI run of commit 99a31d7, which holds that bias, the invariants bench gave the figures below, and the README's Results section gives every row of that run.

| corner | compression | saturation | set by | follower sinks |
|---|---|---|---|---|
| tt | −12.35 dBm | 137.3 mV | transconductors | 320.2 mV |
| ss_cold | −12.14 dBm | 90.5 mV | transconductors, with the quad at 218.2 mV | 241.6 mV |
| ss_hot | −12.62 dBm | 115.9 mV | quad | 243.1 mV |
| ff_cold | −11.76 dBm | 107.9 mV | transconductors | 391.9 mV |

The stronger injection at the slow corners moved ss_cold's compression from −8.62 dBm to −12.14 dBm and cost the IIP3 row part of its margin. The run gave −3.76 dBm at ss_hot and −3.64 dBm at tt, so the row keeps 0.24 dB at ss_hot.
