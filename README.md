# orrinjectmixer

orrinjectmixer is a double-balanced active receive mixer for a 2.4 GHz CW and FMCW radar chip on IHP SG13G2, built from 1.2 V LV MOS devices, rppd resistors and cap_cmim capacitors. It converts the 2.4 GHz RF input to a differential IF for the baseband filter. Its IF load uses dynamic current injection: a cross-coupled PMOS pair, limited by diode-connected NMOS devices, supplies about 0.4 of the current that the quad draws at tt, so the load resistor can be large at a small DC drop.

```
            vdd ─────────────┬──────────────┬───────────────┐
                          if_load         if_load          │
   lo_p/lo_n              RL ∥ injector  RL ∥ injector  if_buffer ──► if_p / if_n
   ──► lo_buffer ──► quad gates          x ─┤├─ y ──────►  (NMOS followers into
   (AC in, self-biased     │               limiters          10 kΩ ∥ 1 pF)
    inverters, cap_cmim    │ quad (4 NMOS)
    divider to v_locm)     │
   rf_p/rf_n ──cap_cmim──► rf_gm (pseudo-differential common source)
   ibias ──► bias: Widlar core current, vb_rf, v_inj replica, v_locm replica, vb_sf
```

## Results

Every figure in this section comes from one run of `bash .ci/run` on a clean clone of commit 99a31d7, with an empty HOME, on 8 cores, unless a paragraph names another run. The run took 86 min (5159 s) and passed. The core (rf_gm, quad and if_load) is drawn and extracted (capacitance only, fingers merged as the Layout section describes, with the kit's gate-to-contact estimate kept). The bias, lo_buffer and if_buffer blocks are schematics with junction areas and estimated wire loads, so signoff labels the mixer's rows "met on the schematic". The typical corner is tt, 1.2 V, 27 °C. The worst corner is the worst of tt, ss_cold (1.14 V, −20 °C, wcs), ss_hot (1.14 V, 85 °C, wcs) and ff_cold (1.26 V, −20 °C, bcs). doc/datasheet.md gives the same figures as a user of the IP reads them.

| configuration | verdict |
|---|---|
| signoff/mixer.toml | SIGNOFF PASS |
| signoff/core.toml | SIGNOFF PASS |
| signoff/mismatch.toml | SIGNOFF PASS |
| signoff/crossings.toml | SIGNOFF PASS |
| signoff/quadrature.toml | SIGNOFF PASS |
| signoff/schematic.toml | SIGNOFF PASS |
| signoff/macro.toml, bias.toml, if_buffer.toml, lo_buffer.toml, core_iq.toml, lo_quadrature.toml | SIGNOFF OPEN, every row met on the schematic and listed as not drawn |

### Mixer, extracted core (signoff/mixer.toml)

| row | limit | tt | worst | where |
|---|---|---|---|---|
| converts_tt, converts: IF line over every other line, 1 to 200 MHz | ≥ 40 dB | 69.7 dB | 65.7 dB | ss_cold |
| gain: conversion gain at −30 dBm | ≥ 6 dB | 8.43 dB | 7.76 dB | ss_hot |
| iip3: two tones at 2.44 and 2.46 GHz | ≥ −4 dBm | −1.45 dBm | −2.33 dBm | ss_hot |
| p1db: input 1-dB compression, found by the invariants bench | ≥ −14 dBm | −10.87 dBm | −11.39 dBm | ss_hot |
| power: supply power, LO buffer included | ≤ 12 mW | 6.06 mW | (tt only) | |
| loop_gain: differential loop gain of the injection pair | < 0.8 | 0.246 | 0.248 | ss_hot |
| settle: bias settled after a 10 µs supply ramp | ≤ 1 µs | 0.04 µs | 0.04 µs | tt, ss_cold, ff_cold |
| lo_feedthrough: LO line at the IF, worst of 20 seeds | ≤ −40 dBc | −56.1 dBc | (tt only) | |
| saturation: least VDS − VDSAT from −14 dBm up to the corner's compression point | ≥ 0 mV | 99.0 mV | 55.4 mV | ss_hot |
| no_latch: IF DC shift 100 ns after each of the same bursts | ≤ 5 mV | 0.000 mV | 0.000 mV | every corner |
| sink_saturation (project's own): least VDS − VDSAT of the follower sinks over the same bursts | ≥ 0 mV | 285.7 mV | 198.5 mV | ss_cold |
| model_gain: Verilog-A model against the transistors | ≤ 0.5 dB | 0.365 dB | 0.365 dB | tt |
| model_cg (project's own): conversion gain of the fitted model | ≥ 6 dB | 8.80 dB | 8.10 dB | ss_hot |
| injection_advantage (stretch): gain over a resistive load, schematic | ≥ 6 dB | 3.96 dB, unmet | (tt only) | |
| noise_figure (stretch): DSB NF at 20 MHz, a .noise estimate | ≤ 15 dB | 13.8 dB | (tt only) | |

The gain row has 1.76 dB of margin at ss_hot. The LO buffer's divider puts 0.116 V peak on the quad gates at tt and at ss_hot. Against the clean-clone run of commit b278c39 (a hash that doc/failures.md explains), the 13 µm divider shunt and the new v_locm level of the crossings section below raised the gain by 0.6 dB (ss_cold) to 1.1 dB (ss_hot). The saturation row's least margin, 55.4 mV at ss_hot, is set by the conducting quad device at the corner's compression point of −11.39 dBm, with the transconductors at 135.8 mV. At ss_cold the transconductors keep 80.1 mV and the quad 128.7 mV at −10.39 dBm.

The invariants bench runs one transient of 100 ns bursts at 2.42 GHz, a −30 dBm reference and then 1 dB steps from −14 dBm, until one step is past 1 dB of compression, and ends with one burst at the interpolated point. It measures the gain of each burst against the reference, so it finds the corner's own compression point, and the p1db row takes its figure from that point. The saturation row takes the least margin of the transconductors and the conducting quad device over every burst. The least margin falls at the compression point at every corner.

The iip3 figure is the worse of the two third-order products at the upper level of the highest pair of levels that qualifies. A pair qualifies when both products at its lower level stand at least 20 dB above a single tone's leak at that level, and when each product's slope between the two levels lies in 2.6 to 3.4. The first pair is −32 and −27 dBm per tone. While a pair is refused, the bench steps both tones down by 5 dB and reuses the level already run, down to a lower level of −47 dBm, and it fails if no pair qualifies. In this run the first pair qualified at every corner of every configuration.

The loop_gain figure is the largest of three states of the quad, the crossing and either switched state.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The quad is frozen once switched and once at its crossing. The noise bench gave an NF of 37.0 dB at 1 kHz and 18.7 dB at 100 kHz, and a 1/f corner of 246 kHz at tt. The injectors set most of it, as the datasheet's Noise section describes.

The injection_advantage row is a stretch row and is unmet. Reaching 6 dB needs the transconductors near gm/ID 4.4, whose VDSAT does not fit the 1.14 V stack.

### Drawn core (signoff/core.toml)

DRC found no violation in the kit's deck, LVS matched, and both planted faults were caught. The core_gain row gave 8.43 dB at tt, 8.60 dB at ss_cold, 7.76 dB at ss_hot and 8.61 dB at ff_cold. Its bench runs the whole mixer, and the gain deck takes bias, lo_buffer and if_buffer from cells/ as schematics. The area is 16,302 µm².

### Mismatch (signoff/mismatch.toml)

Twenty fixed seeds ran on the extracted core, for the gain and saturation rows at ss_hot, where the nominal saturation margin is now least, and for the loop gain at ff_cold. Every seed met the specification's limit. No mismatch row runs at ss_cold. On the bias of commit 2bff54a, whose margin was least at ss_cold, the conducting quad device failed saturation there near the compression point under mismatch, and no mismatch run has been made at ss_cold on the present bias.

| row | limit | corner | least | greatest |
|---|---|---|---|---|
| gain_mismatch | ≥ 6 dB | ss_hot | 7.39 dB | 8.12 dB |
| gain_sigma (stretch) | ≤ 0.54 dB | ss_hot | 0.19 dB | |
| saturation_mismatch, from −14 dBm up to each seed's compression point | ≥ 0 mV | ss_hot | 35.2 mV | 69.3 mV |
| loop_gain_mismatch | < 0.8 | ff_cold | 0.230 | 0.253 |

The 20 seeds at ss_hot keep at least 35.2 mV, against 55.4 mV without mismatch, and the conducting quad device sets the margin in every seed.

### Crossings (signoff/crossings.toml)

| row | limit | ss_hot_bcs | ss_cold_bcs | ff_hot_low | ff_cold_wcs |
|---|---|---|---|---|---|
| gain_crossings | ≥ 6 dB | 6.27 dB | 7.42 dB | 6.59 dB | 9.79 dB |
| saturation_crossings | ≥ 0 mV | 75.6 mV | 58.5 mV | 15.9 mV | 122.3 mV |
| iip3_crossings | ≥ −4 dBm | −1.51 dBm | +0.33 dBm | −2.03 dBm | −0.73 dBm |

The bcs capacitor corner shrinks every cap_cmim of the LO divider while the quad's gate capacitance stays, so the swing at the quad gates falls at ss_hot_bcs and ff_hot_low. With the divider's 16 µm shunt the gain there had fallen to 4.78 dB and 5.10 dB in the clean-clone run of commit b278c39. The shunt is now 13 µm, and the gates swing 0.101 V peak at ff_hot_low and 0.105 V at ss_hot_bcs. The v_locm level carries the Widlar current less a plain copy of ibias, so v_locm no longer falls with bcs resistors at the cold slow corner, and a quarter of the injection sink's current is a plain copy of ibias (doc/failures.md). ss_hot_bcs keeps 0.27 dB of gain margin on the merged netlist. With the extracted fingers kept apart (build/extracted/core.spice in place of the merged netlist, one `signoff sim` gain run a corner on commit 99a31d7, with a scratch configuration that is not in the project) it gave 6.018 dB, and ff_hot_low 6.380 dB, so ss_hot_bcs keeps only 0.02 dB there. At ff_hot_low the conducting quad device keeps 15.9 mV at the compression point of −10.89 dBm.

ff_hot_low is ff at 85 °C and 1.14 V with bcs resistors, and ff_cold_wcs is ff at −20 °C and 1.26 V with wcs resistors. doc/crossings.md holds every bench at the four crossings from `make crossings`, on an earlier circuit.

### Schematic transistors (signoff/schematic.toml)

The specification holds IIP3 at every corner on schematic transistors. This configuration runs the iip3 bench on the whole mixer as schematics, the core included, at the four locked corners and at three fast corners at 1.26 V. ff_hot_high is ff at 85 °C and 1.26 V with bcs passives, ff_hot_high_wcs the same with wcs passives, and ff_cold_wcs ff at −20 °C and 1.26 V with wcs passives. Fast transistors at 1.14 V were not run on schematic transistors. The core's schematic has junction areas but no wire loads.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot_high | ff_hot_high_wcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| iip3_schematic | ≥ −4 dBm | −1.89 dBm | −1.05 dBm | −2.85 dBm | −0.59 dBm | −2.21 dBm | −2.76 dBm | −1.36 dBm |

Every corner qualified on its first pair, with slopes of 2.95 to 3.18. The injection replica's gate sits on a tap to v_inj, vdd and vss, which lowers the injected share at the fast corners, so the injector on the rising node keeps its VSD there. With the replica on its drain, on commit 2bff54a, the three fast corners gave −4.12, −4.81 and −4.39 dBm (doc/failures.md).

### Blocks not drawn yet

The specification locks a gain row for the bias generator, the LO buffer, the IF buffer and the whole macro drawn, and for the quadrature core and its LO path drawn. Each has a configuration that runs its rows on the schematic, and each row stands in signoff/pending until its block is drawn. In this run every one of them was met on the schematic, with the least gain 7.76 dB (bias, lo_buffer and if_buffer, which run the extracted core), 8.67 dB (macro, whole schematic) and 8.56 dB (core_iq and lo_quadrature). macro_lo_feedthrough gave −56.5 dBc at the worst of 20 seeds.

### Quadrature version (signoff/quadrature.toml)

The quadrature version shares the transconductors between an I and a Q quad, each with its own IF load and followers, and makes four 25% LO phases in a transistor-level polyphase, limiter and gate chain. Its core, core_iq, is a cell of its own. doc/quadrature.md describes its design and benches. Its configuration simulates every block as a schematic.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| gain_i: I channel conversion gain at −30 dBm | ≥ 6 dB | 9.38 dB | 8.73 dB | ss_hot |
| gain_q: Q channel conversion gain at −30 dBm | ≥ 6 dB | 9.38 dB | 8.56 dB | ss_hot |
| iip3: worse channel and side | ≥ −4 dBm | −3.64 dBm | −3.76 dBm | ss_hot |
| p1db: worse channel, found by the invariants bench | ≥ −14 dBm | −12.35 dBm | −12.62 dBm | ss_hot |
| power: LO path included | ≤ 12 mW | 11.45 mW | (tt only) | |
| loop_gain: largest over five quad states and both channels | < 0.8 | 0.288 | 0.297 | ss_hot |
| settle: after a 10 µs supply ramp | ≤ 1 µs | 0.08 µs | 0.10 µs | ss_cold |
| lo_feedthrough: either channel, worst of 20 seeds | ≤ −40 dBc | −57.5 dBc | (tt only) | |
| saturation: from −14 dBm up to the corner's compression point | ≥ 0 mV | 137.3 mV | 90.5 mV | ss_cold |
| no_latch: IF DC shift after each of the same bursts | ≤ 5 mV | 0.000 mV | 0.000 mV | every corner |
| sink_saturation (project's own) | ≥ 0 mV | 320.2 mV | 241.6 mV | ss_cold |

| printed figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| compression found by the invariants bench | −12.35 dBm | −12.14 dBm | −12.62 dBm | −11.76 dBm |
| I/Q gain error | 0.000 dB | 0.284 dB | 0.170 dB | 0.092 dB |
| I/Q phase error, from 90° | 0.031° | 0.298° | 0.181° | 0.081° |
| least overlap of adjacent LO phases | 9.2 ps | 21.8 ps | 14.0 ps | 7.2 ps |

## Ports

| port | direction | level | notes |
|---|---|---|---|
| rf_p, rf_n | in | AC-coupled inside | from a 100 Ω differential source |
| lo_p, lo_n | in | AC-coupled inside | 2.40 GHz, 0 dBm available from 100 Ω differential |
| if_p, if_n | out | DC 0.63 V at tt | into 10 kΩ ∥ 1 pF differential |
| ibias | in | 50 µA sunk to vss | 0.64 V at the pin at tt |
| vdd, vss | supply | 1.14 to 1.26 V | −20 to 85 °C |

## Getting started

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, OpenVAF, Python 3 with numpy, pytest and gdstk, KLayout's Python module in the interpreter that $PYTHON_EXE names, and `signoff`, the project's sign-off command, which is installed on the project's machines. Only a run that ends SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending.

On a fresh machine, run:

```
make layout      # draw, extract and merge the core, and draw doc/core.png
make sim         # draw the core, then every bench at tt, printing its figures and its time
make test        # the gm/ID tables, the measurement, rule and centroid tests, the layout and its rules, then signoff run on every configuration in signoff/
make crossings   # every bench once at the four crossings, outside CI
make model       # compile model/mixer.va into build/model/mixer.osdi
make leakage     # fit the model at tt and compare it with the transistors under leakage, into doc/leakage.md
make curves      # the datasheet's transistor curves at tt into runs/curves/, and their plots
make records     # fit the model at tt, run the beat-tone SFDR records into runs/records/, and plot them
make plots       # redraw every datasheet plot in doc/ from the committed CSV files
make gradient    # the core with a linear threshold gradient in x and in y, at tt, outside CI
make sim-quadrature  # every bench of the quadrature version at tt
```

`make sizing` sweeps the gm/ID tables from the kit's models and prints the first-cut points and the drawn devices read back from the tables. `bash .ci/run` installs the Python packages and runs `make test`, as CI does.

## Design

| block | file | contents |
|---|---|---|
| rf_gm | cells/rf_gm.spice | two NMOS common-source transconductors, 24 × 1 µm at L 0.13 µm, 1.0 pF cap_cmim couplers, 5 kΩ rppd gate feeds |
| quad | cells/quad.spice | four NMOS switches, 120 µm at L 0.13 µm |
| if_load | cells/if_load.spice | 0.44 kΩ rppd loads, 225/0.5 µm PMOS injectors, RB 1.35 kΩ and RC 7.6 kΩ gate networks (k = 0.15), anti-parallel NMOS limiters, 0.43 pF cap_cmim across x-y |
| lo_buffer | cells/lo_buffer.spice | per phase a cap_cmim coupler, a self-biased inverter, two tapered inverters and a cap_cmim divider onto the quad gates, biased from v_locm |
| bias | cells/bias.spice | Widlar copy of ibias for the core current, a vb_rf reference of eight transconductor fingers (24:8), a v_inj replica of a third of an injector with its gate on a resistor tap and a long-channel sink, a v_locm replica on an rppd level, a vb_sf replica |
| if_buffer | cells/if_buffer.spice | NMOS source followers of 216/0.5 µm with 144/1 µm NMOS sinks |
| core | cells/core.spice | rf_gm, quad and if_load, the drawn cell |
| mixer | cells/mixer.spice | the top level |

Each device is sized from the gm/ID tables in sizing/tables/, which sizing/gmid.py sweeps from the kit's models. The table below sets the first-cut targets of the plan against where the circuit landed at tt, from the gain, loopgain, power and noise benches on the extracted core in the CI run of the Results section.

| quantity | first-cut target | landed at tt |
|---|---|---|
| injector current | 0.19 mA | 0.343 mA |
| injector gm/ID | 15 | 11.9 |
| VRL | 0.24 V | 0.213 V |
| loop gain L, quad at the crossing | 0.15 | 0.169 |
| node gain Gnode | 2.6 to 2.8 | 3.13 |
| LO peak at the quad gates | 0.20 V | 0.116 V |
| supply power | 6.0 mW | 6.06 mW |
| DSB noise figure estimate | 13 dB | 13.8 dB |

Gnode is above the plan's aim because the crossings at 85 °C with bcs resistors set the floor of the gain window (C1 in doc/design_review.rst). At the locked corners it spans 2.95 (ss_hot) to 3.18 (ss_cold), and VRL spans 0.192 V (ss_cold) to 0.221 V (ss_hot), within the plan's ±40 mV, so v_inj needs no servo.

The bias references are built for matching. The transconductor reference is eight fingers of the transconductor's own 1 µm finger, the v_inj sink a long-channel mirror of a plain copy of ibias and three times as much of the Widlar current, and the v_locm and vb_sf replicas are twice their first size. The v_locm level is an rppd that carries the Widlar current less a plain copy of ibias, so v_locm stays within 8 mV between wcs and bcs resistors at the cold slow corner. The LO peak at the quad gates is 0.12 V at tt rather than the plan's 0.20 V. The 120 µm quad switches at that swing, since its overdrive at full current is 0.07 V, and the low gate level keeps the conducting device saturated up to compression. The injectors carry 0.44 of the core current at tt rather than the plan's quarter, which lowers VRL and lifts the IF nodes (a scratch transient of the schematic mixer on the bias of commit 99a31d7 with the LO running, averaged over 50 ns and not kept in the project). doc/failures.md records each step.

## Layout

The core (rf_gm, quad and if_load) is drawn by layout/core.py, a gdstk script that places the kit's PCells and draws every wire as an explicit rectangle on Metal1 to Metal4. The RF leads and the capacitor plates also use Metal5 and TopMetal1. layout/pcells.py generates each PCell in its own $PYTHON_EXE process and caches it under build/pcells, so `make layout` takes a few seconds. The device sizes stand in one table at the top of layout/core.py, and the script stops if any of them differs from cells/*.spice.

![Core layout](doc/core.png)

doc/core.png is generated by layout/picture.py in `make layout`. The cell is drawn about a vertical axis. Above the quad x runs on the left half and y on the right.

| region | contents |
|---|---|
| bottom | rf_p and rf_n enter on TopMetal1 from the bottom edge into the 26 × 26 µm couplers. The transconductors are 12 units of 4 fingers, p n p n p n left of the axis and n p n p n p right of it, with a dummy finger at each end, over the 1.8 µm vss bus, which is also the bottom of the substrate ring. The gate lines and the drain lines run on Metal3, and each pair swaps places on the axis. The gate feeds stand beside the ring. |
| middle | Each switch is split into two halves of 15 fingers. The top row reads px nx py ny and the bottom row ny py nx px, with dummies at the row ends. d_p and d_n run between the rows and swap places on the axis. gate_p enters at the left side and gate_n at the right side, and each LO pair twists once in each gap between two halves. |
| top | The limiters sit just above the substrate ring, one on each side of the axis. The resistor bank holds each RL as two halves of 2 µm, x y y x about the axis, and beyond them RC and RB with dummy strips. The injectors are 18 units of 5 fingers in two rows of slots in one NWell inside an ntap ring, and the pole capacitor sits on the axis. x and y leave from the top edge on Metal4. |

The substrate ring encloses the transconductors and the quad, and every dummy there has its gate, source and drain on vss. The middle slot of each injector row holds a dummy unit with its gate, source and drain on vdd.

### Common-centroid arrangement

The quad, the transconductors, the injectors and the loads are common-centroid, so a linear gradient across the core moves the devices of each matched group alike. Each switch's two halves sit point-symmetric about the centre of the quad array, one in each row, so all four switches have their centroid at that centre. Along each row d_p and d_n alternate. The transconductor units are mirrored about the axis, so xgm_p and xgm_n share their centroid as well. Mirrored about the axis, the quad and the lines of the quad and the transconductors map onto themselves with x and y and d_p and d_n swapped, except where two lines cross on the axis, so x and y couple nearly alike to each LO line.

The injectors' 45 fingers a device make an odd number of units of any size, so no symmetry of two rows maps each device onto itself. Their units stand in two rows of slots at one pitch, x y y x y d x x y x y in the bottom row and x y y x d y x x y in the top row, where d is the dummy. Each device has five units in the bottom row and four in the top row, and in each row its units' distances from the axis add up to zero, so both share one centroid. INJECT_ROWS in layout/core.py holds the two rows, and the script stops unless they place every finger of both devices. The two halves of each load are connected in parallel, and LVS merges them into the cell's single resistor. The limiters are single fingers and stay mirrored about the axis.

In the top row the halves of px and nx lie left of the axis, beside the x trunk, and those of py and ny right of it. Each row ties its drains at the outer height to a Metal3 line over its own halves. In the bottom row the halves lie on the far side of their trunks, so each node's line returns at the inner height, and the two cross on the axis with x on Metal2. The gate lines g_p and g_n of the transconductors both run on Metal3 with Metal2 stubs. g_p is the near line left of the axis and the far one right of it, and g_n the other way round, so both carry three near and three far stubs and lines of equal length but for the crossing. The drain lines d_p and d_n swap places on the axis in the same way, and so do the channel lines d_p and d_n between the quad rows.

layout/core.py prints the offset of each member's centroid from its group's centre, and writes them with every unit's position to build/layout/units.json. A MOS unit's centroid is that of its channels, Activ under GatPoly in the kit's PCell, and a resistor's that of its cell.

| group | members | offset |
|---|---|---|
| quad | px, py, ny, nx | 0 in x and y for each |
| transconductors | p, n | 0 in x and y for each |
| injectors | x, y | 0 in x and y for each |
| loads | x, y | 0 in x and y for each |
| limiters | x, y | ∓0.905 µm in x, 0 in y |

On the layout of commit b67491a, which placed px and nx left of the axis and py and ny right of it, px and py stood 19.9 µm apart, and p and n of the transconductors 3.34 µm. On commit ae4a8b0 the injectors stood 0.922 µm apart in y, the loads 7.0 µm and the limiters 8.81 µm apart in x. tests/test_centroids.py draws the core and holds the quad, transconductor, injector and load offsets within 1 nm, for the cells' switch and for switches of 100 and 120 µm in fingers of 2 µm, and prints the limiters' offsets. doc/layout.md gives the threshold gradient runs of each layout.

The quad's placement follows SIZES["switch"] in layout/core.py, so a wider switch needs only a change of that entry and of cells/quad.spice. Any even finger count from 16 up is drawn, with fingers of at least 1.94 µm, and the script stops on any other. The substrate ring, the gate feeds and the couplers move out with the quad's width, while the x and y trunks stay 9.95 µm from the axis. `make layout` followed by DRC, LVS and `make rules` passed on copies with 100 µm in 50 fingers and 120 µm in 60 fingers, at 15,177 and 16,302 µm². With the injectors and loads of this layout, the copy with 120 µm in 60 fingers passed `signoff run signoff/core.toml --only drc,lvs` and `make rules` again.

In the clean-clone run of commit 99a31d7 signoff/core.toml ended SIGNOFF PASS with both planted faults caught. The layout has not changed since commit 0d41033, whose clean-clone run gave the DRC, LVS and extraction figures below, and the gains come from the run of commit 99a31d7.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 21 devices and 10 ports match |
| extracted core | 396 MOS fingers, 10 of them dummies on vdd, 19 rppd and cap_cmim devices, 141 capacitors, 457 fF of wiring |
| area | 147.8 × 110.3 µm, 16,302 µm² |
| core_gain at tt, ss_cold, ss_hot, ff_cold | 8.43, 8.60, 7.76, 8.61 dB |

Magic writes one MOS instance a finger. One gain run at ss_cold on that netlist (`signoff sim signoff/core.toml gain --corner ss_cold`), made before the bias and the LO divider reached their present sizes, took 131 s and gave 8.28 dB, against 22 s for the schematic at tt, on a machine shared with other simulations. `make layout` therefore also writes build/layout/core_merged.spice with layout/merge.py. It merges each device's parallel fingers into one instance with ng and the summed junction areas and perimeters, and keeps every capacitor that Magic extracted. signoff/core.toml names it as the core's extracted netlist, and the same run on it took 23 s. The merged netlist gives 0.34 dB more gain and a larger LO swing at the quad gates, 0.217 V against 0.193 V. The design review expects the kit's fixed gate fringe, counted once a finger, to load each quad gate node by about 46 fF, but no run has separated that cause.

In the extracted netlist of commit 7413b29 the capacitors join x to gate_p with 2.79 fF and to gate_n with 2.78 fF, and y with 2.80 fF and 2.71 fF, so the LO that reaches the IF nodes through the wiring is mostly common mode. The imbalance that is left, 0.08 fF, follows the metals of the LO pair under the bottom quad row. Part of it came from the crossing of x and y there, which now puts x on Metal2 and so takes 0.046 fF off the rest. doc/layout.md gives the extraction runs, and the source of the remaining 0.072 fF was not found. With nominal devices `signoff sim signoff/mixer.toml feedthrough --corner tt --samples 0` puts the LO line at the IF at −103.9 dBc, against −97.7 dBc on commit ae4a8b0. On commit 1e50bdc the same bench over its 20 seeds at tt (`-j 2`, without `--samples`) gave −58.5 dBc at worst, at seed 5, so mismatch rather than wiring sets the feedthrough. That run was not repeated on this layout. On commit 1e50bdc `signoff sim signoff/mixer.toml invariants --corner ss_hot` gave a saturation margin of 34.5 mV, set by the conducting quad device with the transconductors at 82.1 mV over the LO cycle, and a latch residue of 0 mV. Neither the invariants nor the crossings were rerun on this layout.

## Model

model/mixer.va is a Verilog-A macromodel of the mixer for records too long to run on the transistors. `make model` compiles it with OpenVAF into build/model/mixer.osdi, and `make sim` and `make signoff` build it first. Besides the mixer's rf_p, rf_n, lo_p, lo_n, if_p and if_n it has a port vss, the reference of its port impedances and of its IF output level. A deck loads it with `pre_osdi build/model/mixer.osdi` in its .control section, or a configuration with `[spice] osdi`, and instantiates it as an N element with a .model card of type mixer.

| part | equation |
|---|---|
| RF port | r_in ∥ c_in from each side to vss |
| LO port | r_lo ∥ c_lo from each side to vss |
| LO delay | v_lo,d is v(lo_p, lo_n) through the all-pass (1 − sτ)/(1 + sτ), τ = tan(θ/2)/(2π f_lo), inverted first where θ passes 180° |
| RF delay | v is v(rf_p, rf_n)/2 through the same kind of all-pass, with the lag theta_rf_deg at f_lo |
| conversion | i = g_c (v − v³/v_3²) tanh(v_lo,d / v_sw), drawn out of the IF node |
| IF node | c_if and a conductance (1 + v⁴/v_5⁴)/r_eff, differential, read through v_lim tanh(v / v_lim) |
| followers | if_p and if_n at v_if_dc ± a_sf v / 2, each through r_out |

Each all-pass is a unit-conductance low-pass on an internal node, built with ddt, and its output is twice the low-pass less its input. The model uses no cross, timer, transition, idtmod or absdelay. Leakage at exactly f_lo that lags the LO by φ gives an IF DC of −K cos(φ − θ), where θ is theta_deg less theta_rf_deg. The defaults of theta_rf_deg and v_5, 0 and 1e6 V, leave both terms out, so a card that does not name them behaves as the model did before they were added. tests/test_model.py compiles the model and runs tests/cases/model_check.sp, which checks the IF line of a hard switch against g_c·v·(2/π)·r_eff, the IF DC of leakage at lags of 0 and 90° for θ of 30, 60 and 240° and for an RF lag of 20° against θ of 60°, θ recovered from two lags, and the fifth-order node against its fit with the LO held high.

### Fitting bench

The model bench, benches/model.py, fits every parameter at the corner from runs of the blocks that signoff simulates there, so the core is the extracted one. It reuses benches/command.py to run ngspice and the measure package for lines, phasors and the fits (measure/fitting.py, tested in tests/test_fitting.py).

| parameter | fitted from |
|---|---|
| r_in, c_in | .ac of the mixer's RF port at 2.42 GHz, the LO ports held at 0 V |
| r_lo, c_lo | .ac of the mixer's LO port at 2.40 GHz, the RF ports held at 0 V |
| g_c, v_3, v_sw | three transients of the core with bias and lo_buffer driving its gates and x and y held at their DC levels by voltage sources, at −30 dBm RF with the 0 dBm LO, at −16 dBm RF, and with the LO at −12 dBm. Each gives the 20 MHz line of half the difference of the held currents, against the RF and LO amplitudes at the ports |
| theta_deg | lag of the fundamental of gate_p − gate_n behind lo_p − lo_n in the first transient |
| theta_rf_deg | the lag of the conversion in the first transient beyond theta_deg. The IF current's phase against the RF and LO ports gives the whole lag, and theta_deg is taken from it |
| r_eff, c_if | .ac across x-y of the whole mixer at 20 and 200 MHz, injection loop closed, quad gates held at v_locm ± an offset through 10 Ω, averaged over one LO period of the first transient's gate drive |
| v_lim | .dc of the core's limiters across x-y about the node's DC level. v_lim is √2 times the voltage at which their conductance reaches 1/r_eff, so the tanh halves its slope where the limiters halve the node's |
| v_5 | two transients of the core with bias and lo_buffer driving its gates and x and y free, at −30 and −9 dBm RF with the 0 dBm LO. The x-y line at −30 dBm, scaled by the RF and the cubic term, gives the line that −9 dBm would give on a linear node. v_5 makes the model's node, with the tanh of v_lim, compress that line as the core did |
| a_sf, r_out | .ac of bias and if_buffer into 10 kΩ ∥ 1 pF, for the gain and then the output impedance |
| v_if_dc | mean of if_p and if_n at the operating point without LO |
| f_lo | the LO frequency, 2.40 GHz |

Holding x and y keeps the current division at the transconductor drains, since the held sources carry only the share that passes the quad. The node is averaged over the LO period because its conductance moves from 1.38 mS with the quad at its crossing to 1.0 mS with the quad switched. A first fit with the switched node alone put the model 0.45 dB above the transistors at tt.

The bench prints the 17 parameters, then runs the gain bench's stimulus on the transistors and on the model and prints cg_transistor_db, cg_model_db and gain_error_db. Last it runs the model with the iip3 bench's tones and a staircase of single tones and prints iip3_model_dbm and p1db_model_dbm. The model decks use reltol 1e-6, because the model's IM3 lines at −32 dBm per tone lie near the error that reltol 1e-4 allows on an output that sits near 0.6 V. With 1e-4 the low-side slope at tt came out 2.600. The bench stops if build/model/mixer.osdi is missing or older than model/mixer.va.

These figures come from the model bench in the CI run of the Results section.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| r_in (kΩ) | 5.06 | 5.38 | 5.51 | 4.65 |
| c_in (fF) | 65.5 | 65.5 | 64.5 | 66.8 |
| r_lo (kΩ) | 5.54 | 9.06 | 7.26 | 4.72 |
| c_lo (fF) | 17.1 | 13.8 | 14.6 | 19.9 |
| g_c (mS) | 5.64 | 22.2 | 5.24 | 6.06 |
| v_3 (V) | 0.857 | 0.946 | 0.672 | 1.07 |
| v_sw (mV) | 58.2 | 2988 | 225 | 35.5 |
| theta_deg | 116.9 | 155.7 | 151.6 | 89.6 |
| theta_rf_deg | 19.4 | 24.2 | 19.6 | 18.5 |
| r_eff (Ω) | 928 | 1045 | 964 | 867 |
| c_if (pF) | 0.986 | 0.996 | 1.021 | 0.955 |
| v_lim (V) | 1.18 | 1.21 | 1.28 | 1.13 |
| v_5 (V) | 0.675 | 0.719 | 0.609 | 0.726 |
| a_sf | 0.864 | 0.869 | 0.854 | 0.873 |
| r_out (Ω) | 125 | 129 | 148 | 105 |
| v_if_dc (V) | 0.634 | 0.541 | 0.562 | 0.711 |
| cg_transistor_db | 8.43 | 8.60 | 7.76 | 8.61 |
| cg_model_db | 8.80 | 8.96 | 8.10 | 8.96 |
| gain_error_db | 0.365 | 0.363 | 0.335 | 0.352 |
| iip3_model_dbm | +1.68 | +2.20 | +1.35 | +2.10 |
| p1db_model_dbm | −10.50 | −10.07 | −10.79 | −9.98 |

At ss_cold the held IF current falls to a third with the LO at −12 dBm, while at the other corners it falls by 22% at most. v_sw is therefore large at ss_cold, and g_c rises so that the current at the 0 dBm LO stays the same.

In the same run the transistors gave these IIP3 and P1dB figures, beside the model's above.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| iip3, transistors (dBm) | −1.45 | −0.64 | −2.33 | −0.24 |
| p1db, transistors (dBm) | −10.87 | −10.39 | −11.39 | −10.04 |

The model's P1dB lies within 0.6 dB of the transistors' at every corner, but its IIP3 lies 2.3 to 3.7 dB above theirs, so the model's IM3 and the SFDR records below are optimistic by about that much. The cause of the IIP3 gap was not separated. Runs of the mixer with x, y and the outputs saved showed that nearly all of the transistors' compression is in the IF node, not in the held core or the followers, and v_5 adds what the limiters' tanh leaves of it. A current driven across x-y with the RF off compresses the node more than the RF does at the same swing, so v_5 is fitted to the core driven through its RF ports. doc/failures.md gives the runs.

### Leakage

`make leakage` fits the model at tt through `signoff sim`, reads the card from the printed figures, and runs the transistor mixer and the model with a −30 dBm wanted tone and leakage at exactly 2.40 GHz, at −25, −20 and −15 dBm and at lags of 0 and 90° behind the LO source. doc/leakage.md holds the table that it writes, from a run on commit 21aed01.

theta_deg counts only the lag of the gate drive behind the LO port. The held core's IF current lags a further 13.6° at tt, from the transconductor, the d_p node and the quad's steering, and theta_rf_deg puts that lag on the model's RF path. With it the IF DC of the model lies within 2% of the transistors' in every case, at 0° as at 90°, and the two lags put θ at 100.3° to 100.6° on the transistors and 100.4° to 100.6° on the model. The largest difference in desensitisation is 0.24 dB, at −15 dBm and a lag of 90°, where the transistors lose 1.01 dB and the model 0.77 dB. Before theta_rf_deg and v_5 the same comparison gave the model about twice the transistors' IF DC at a lag of 0° and 0.52 dB less desensitisation at −15 dBm.

## Benches

Each bench instantiates `mixer` with real source impedances (50 Ω per side) and the 10 kΩ ∥ 1 pF load. Most are plain ngspice decks in benches/, and each post script in benches/post/ measures the raw file with the measure package. The iip3, loopgain, invariants, noise, resistive and model benches are commands in benches/ that write their decks at run time. The transient step is limited to 5 ps, and every window is 50 ns of whole periods, except the feedthrough bench's 10 ns of whole LO periods. The times are wall-clock times of `signoff sim signoff/mixer.toml BENCH --corner tt` on the extracted core, on one ngspice thread a run, while three or four other simulations shared the machine.

| bench | rows | stimulus | time at tt, extracted |
|---|---|---|---|
| convert | converts_tt, converts | −30 dBm at 2.42 GHz | 31 s |
| gain | gain | −30 dBm at 2.42 GHz | 32 s |
| iip3 | iip3 | one transient: a tone at −32 dBm, the second tone joining at 300 ns, both raised to −27 dBm at 375 ns, windows from 250, 325 and 400 ns; a transient 5 dB lower for each pair refused | 158 s |
| power | power | LO only | 45 s |
| loopgain | loop_gain | .ac with every injector gate broken and driven in antiphase, in three quad states | 3 s |
| startup | settle | 10 µs ramp of vdd and ibias, LO started at the ramp's end, 0.3 µs after it | 98 s |
| feedthrough | lo_feedthrough | LO only, 40 ns, 20 mismatch seeds | 112 s (20 seeds of 110 ns, in parallel) |
| invariants | p1db, saturation, no_latch, sink_saturation | a −30 dBm reference burst, then 100 ns bursts in 1 dB steps from −14 dBm to the first step past 1 dB of compression, and one burst at the interpolated point | 375 s (6 bursts, schematic core) |
| resistive | injection_advantage | the product and the resistive-load version side by side | 64 s |
| noise | noise_figure | .noise with the quad frozen in two states, at 20 MHz and swept from 1 kHz to 100 MHz | 3 s |
| model | model_gain, model_cg | block runs that fit the Verilog-A model, then the gain stimulus on the transistors and on the model | 227 s |

The loopgain, invariants and noise benches read the core from the netlist that signoff gives them and flatten it, naming each inner net by its path with `_` between levels (xgm_gate_p, xload_gate_x). They find their devices by terminal nets, so the same code serves the schematic and the extracted core, where the devices are renumbered and each finger can be an instance of its own. The injectors are the PMOS fingers from vdd to x or y, the transconductors the NMOS fingers from d_p or d_n to vss, and the switches the NMOS fingers from x or y to d_p or d_n. measure/netlist.py does the flattening and the search.

The loopgain bench breaks every injector finger's gate behind a 1 GH choke that holds the DC point, drives the broken gates through 1 F in antiphase, and reads the differential return at 1 kHz. The switched states hold the quad gates through 10 Ω. The invariants bench saves VDSAT and the current of every transconductor and switch finger by the names it found, and of the follower sinks, and takes the worst finger. Its bursts run in one transient, 250 ns apart, with 100 ns of quiet after each and a 50 ns window for the IF DC. The control block stops the transient at each burst's edges, sets the next level, estimates the burst's compression from the last 50 ns of its 20 MHz line, and ends the staircase one step after 1 dB, with a last burst at the level interpolated between the two steps that bracket it. The bench then measures every burst again from the raw file with the measure package, and fails if the last burst lies more than 0.1 dB from the point that it finds, or if no step up to −3 dBm is compressed by 1 dB. Its figures are the worst over the bursts from −14 dBm up to that point, each printed with the level where it falls, and it prints the margins and the residue of every burst. The noise bench sorts the contributors into blocks by their terminal nets.

The resistive bench compares the product with the resistive-load version on the schematic, as the specification judges that row. It copies rf_gm, quad, if_load, core and mixer from cells/ at run time under names ending in _schematic, so it never uses a core that the configuration defines. The comparison netlist, benches/resistive_load.spice, is used by that bench alone.

The LO buffer has a standalone bench of its own, tests/cases/lo_buffer_bench.sp, with the quad's gate load as kit devices. Run it with `ngspice -b lo_buffer_bench.sp` in tests/cases/ beside a .spiceinit that loads the kit's OSDI models.

The measurement package, measure/, reads ngspice raw files (binary and ASCII) and computes lines, gain, IIP3, P1dB and settling from coherent windows. Its tests in tests/ use synthetic signals with known answers and raw files that ngspice writes at test time.

### Stepped benches

The iip3, startup and feedthrough benches were shortened without a change of row or check. The table gives the wall-clock times at tt of `signoff sim signoff/mixer.toml BENCH --corner tt --out build/me/NAME` before and after, run one or two at a time on one ngspice thread each, while other simulations shared the machine (load average 4 to 6).

| bench | before | after | what changed |
|---|---|---|---|
| iip3 | 234 s | 158 s | three transients of 300 ns became one of 450 ns |
| startup | 328 s | 98 s | the record after the ramp fell from 1.2 µs to 0.3 µs |

Each stepped transient checks that every window holds its intended source level within 0.05 dB. After each change of the tones the iip3 bench waits 25 ns before its next window. At tt the stepped iip3 bench gave +2.567 dBm against +2.589 dBm from three separate transients, with slopes of 3.109 and 3.090 against 3.151 and 3.077 and a leak margin of 34.72 dB against 34.45 dB.

The startup post script fails if any quantity still drifts over the final 100 ns by more than a tenth of its 1% band, comparing the means of the two halves. In the 1.2 µs record at tt every quantity's mean over 10.2 to 10.3 µs lay within 0.0004% of its mean over 11.1 to 11.2 µs, and the settling times were the same. The shorter run at tt printed a final drift of −0.00039% and a settling time of 0.02 µs.

The feedthrough bench ran 110 ns and read its window from 60 to 110 ns. It now runs 40 ns and reads 10 ns, 24 LO periods, from 30 ns. The bias still settles there with its time constant near 18 ns, but the LO line and the offsets are differential and barely see it. The bench prints the drift of the output offset and of v_locm across its window, as the second half's mean less the first's. The quadrature version's feedthrough bench changed the same way. `python3 sweeps/feedthrough_window.py VERSION FOLDER` reads the 20 records of a `signoff sim` run of the old deck at tt and gives the largest move of each shorter window against the old one, and `--against NEW` compares the figures that two runs printed, seed by seed. The old runs were made on commit 6d13d85, the new on commit fa7bfba, each as `signoff sim signoff/CONFIG.toml feedthrough --corner tt -j 2` under `/usr/bin/time -v`.

| version | largest lo_if_dbc move | largest offset move | worst seed, old deck | worst seed, new deck | CPU, 20 seeds, old and new |
|---|---|---|---|---|---|
| mixer | 0.128 dB | 0.039 mV | −55.120 dBc, seed 3 | −55.098 dBc, seed 3 | 581 s and 232 s |
| quadrature | 0.100 dB | 0.019 mV | −58.049 dBc, seed 2 | −58.008 dBc, seed 2 | 1794 s and 644 s |

A window of 10 ns from 20 ns also met both bounds on the quadrature version, but moved the mixer's offsets by 0.119 mV, and one from 10 ns moved its LO line by 0.86 dB, so both benches keep 30 ns. layout/gradient.py reads the same window from 30 to 40 ns.

The gain bench's window starts at 60 ns while v_locm still settles with its 18 ns time constant, and it prints v_locm_drift_mv across its window. In a 310 ns run of the gain stimulus (a copy of benches/gain.sp, run with `signoff sim` outside the repository's configurations) the gain over the window from 260 ns lay 0.0035 dB below that of the window from 60 ns at tt, with −0.37 mV of drift across the first window, and 0.0047 dB below at ss_cold, with −0.46 mV. The window therefore stays at 60 ns.

## Curves and records

The datasheet's curves come from two sweeps outside CI. `make curves` runs three transistor benches at tt, and `make records` runs long records of the Verilog-A model with the transmitter leakage present. Each writes CSV files under runs/ whose first line names the script and the run, and doc/plots.py draws the PNG plots in doc/ from them with matplotlib 3.9.2. `make plots` redraws every plot from the committed CSV files.

### Transistor curves

sweeps/curves.py calls `signoff sim sweeps/curves.toml BENCH --corner tt` once for each curve, with the swept parameter given by `--at` and two runs at a time. The core is extracted and the other blocks are schematics. The benches benches/curve_gain_if.sp, benches/curve_gain_pin.sp and benches/curve_im3_pin.sp drive the mixer as the gain bench does, and sweeps/curves.toml holds no row. The figures below come from the run whose CSV files are committed, made on commit 6f8e2df, whose circuit this tree keeps, and the times are wall-clock times of two runs at once while other simulations shared the machine.

| curve | CSV and plot | points | figure at tt | time |
|---|---|---|---|---|
| gain against IF frequency | gain_vs_if | −30 dBm at 2.40 GHz plus 1, 20, 60, 100, 140, 200, 300 and 400 MHz | 3 dB below the 20 MHz gain at 141 MHz | 335 s |
| gain against input power | gain_vs_pin | 2.42 GHz from −30 to −5 dBm, in 1 dB steps from −12 dBm | input 1 dB compression at −8.78 dBm | 232 s |
| IM3 against input power | im3_vs_pin | two tones at 2.44 and 2.46 GHz, −36 to −12 dBm per tone in 4 dB steps | IIP3 +2.82 dBm, the worse (high) side | 367 s |

An IF that is a multiple of 20 MHz is measured over the gain bench's 50 ns window from 60 ns. The 1 MHz point takes one whole period of its IF, 1 µs, as its window. The intercept is where lines of slope 1 and 3 meet when fitted through the levels at and below −28 dBm per tone, where the IM3 slope is 3.08 on the low side and 3.11 on the high side. It lies above the iip3 row's figure, which takes the products at −27 dBm alone.

### Beat-tone SFDR records

sweeps/records.py first fits the model at tt with `signoff sim signoff/mixer.toml model --corner tt` and reads the fitted parameters from the lines that the model bench prints. It then simulates the compiled model in ngspice with those parameters, two records at a time on one thread each, with the gain bench's sources and load. The LO is 0 dBm at 2.40 GHz. The wanted signal is an FMCW beat tone of −30 dBm at 2.402 GHz, and the transmitter leakage is a tone at exactly 2.40 GHz in series with it. The leakage is swept from −30 to −5 dBm in 5 dB steps, at lags of 0°, 45°, 90° and 135° behind the LO source, and one record has no leakage.

The beat frequency is 2 MHz. Each record runs 2.2 µs, and its last 2 µs are the window. That window holds 4800 LO periods and 4 beat periods, so the LO, the beat tone and every product of the two fall on exact 500 kHz bins, and a line that is no harmonic of the beat would show between the harmonics. The SFDR is the beat line over the largest other line from 1 to 200 MHz, the band of the converts row. The step is limited to 1 ps, because the fitted commutation edge is only a few picoseconds wide and a 5 ps step added numerical harmonics near −60 dBc. Four lags over half a circle stand for the whole circle. The model is odd in its RF input and a beat period holds an even number of LO periods, so a lag 180° larger gives the same lines with the IF DC reversed.

The SFDR in dB from the committed run, made on commit 21aed01 with the model's parameters fitted at tt on the extracted core, is:

| leakage | lag 0° | lag 45° | lag 90° | lag 135° |
|---|---|---|---|---|
| −30 dBm | 73.7 | 64.4 | 59.6 | 61.2 |
| −25 dBm | 68.6 | 59.3 | 54.2 | 55.9 |
| −20 dBm | 63.3 | 53.8 | 48.0 | 50.0 |
| −15 dBm | 58.5 | 47.6 | 40.3 | 42.9 |
| −10 dBm | 53.1 | 40.0 | 33.0 | 34.9 |
| −5 dBm | 47.3 | 33.1 | 32.8 | 32.0 |
| none | 76.1 | | | |

Without leakage the largest other line is the beat's third harmonic at 6 MHz. With leakage it is the second harmonic at 4 MHz in every record, and it grows with the leakage, so the SFDR falls by about 1 dB for each dB of leakage. The net LO phase of the fitted model is 101.7°, so a lag of 90° converts the leakage to the largest IF DC and loses the most, and a lag of 0° the least. At −5 dBm and 90° the IF DC reaches −496 mV and the beat's gain falls from 8.95 dB to −1.11 dB. These figures come from the model, and no transistor run stands beside them. The Leakage section above compares the model with the transistors under leakage.

## Layout rules

Besides the kit's DRC deck, layout/rules.py measures two of the kit's rules on a flattened GDS file. Run it as `$PYTHON_EXE layout/rules.py FILE`, adding `--top CELL` when the file has more than one top cell. `make rules` runs it on build/gds/core.gds, and `make test` runs that target. On the core of commit 7413b29 it checked 28 N+ areas and 533 metal shapes and found no violation.

| rule | space or reach | condition |
|---|---|---|
| LU.b | 20 µm | every part of an N+ area outside NWell, to the nearest ptap (Activ in pSD outside NWell) |
| M1.e | 0.22 µm | beside Metal1 wider than 0.3 µm, over a parallel run above 1 µm |
| M2.e to M5.e | 0.24 µm | beside Metal2 to Metal5 wider than 0.39 µm, over a parallel run above 1 µm |
| M1.f to M5.f | 0.6 µm | beside Metal1 to Metal5 wider than 10 µm, over a parallel run above 10 µm |
| TM2.bR | 5 µm | beside TopMetal2 wider than 5 µm, over a parallel run above 50 µm |

The script prints the shapes checked and the violations of each rule, with the first five locations. It exits with 1 on any violation. It exits with 2 on a missing or unreadable file, on a file without a single top cell, and on a layout with no N+ area and no metal, which is never a pass.

The script is stricter than the kit's deck in two places. The deck flags only an N+ shape that no grown tie touches, while every part of an N+ area is held to the reach here. The deck also misses a short space between two arms of one polygon beside a wide line, which the script flags. tests/cases/rule_cases.py draws small cases at test time, and tests/test_rules.py checks the outcome and the rule counted in each. A run of the kit's deck (run_drc.py with the latchup, metal1, metaln and topmetal2 tables) on those cases flagged the same rules except in metal1_notch and tie_far_edge_20p1um, which it passed.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and every one was caught in the run of the Results section. The v_locm replica written on vss moves the model's fitted figures with the circuit. At tt g_c falls from 5.95 mS to 3.73 mS and v_3 from 1.46 V to 0.33 V, and the model's gain from 8.90 dB to 4.48 dB against the transistors' 4.25 dB. An earlier `signoff sim` run on a patched copy of commit 3747419 put v_locm at 0.51 V against 0.93 V. At the four corners the model's gain lay between 3.70 and 4.82 dB and the transistors' between 3.47 and 4.62 dB, so model_cg and gain both missed their 6 dB at every corner.

| fault | configuration | slip | caught by |
|---|---|---|---|
| follower_on_one_node | signoff/mixer.toml | the second follower's gate copied onto x | the gain row |
| straight_quad_pair | signoff/core.toml | the second switch pair's gates written straight in the quad's schematic | LVS against the drawn core |
| open_substrate_ring | signoff/core.toml | the top strip of the substrate ring left out of layout/core.py | `make rules`, which reports LU.b |
| locm_replica_on_vss, locm_replica_on_vss_gain | signoff/mixer.toml | the source of the v_locm replica in bias written on vss, which leaves its level resistor out | the model_cg row, and the gain row |

## Open items

signoff/pending lists the blocks not drawn yet and the CI time. Each row there gives its figure.

- CI took 86 min on a clean clone, against an aim of 30 min. The stepped invariants benches dominate, and doc/ci_time.md gives the CPU time of every bench.
- Several rows pass with thin margins. The crossings' gain keeps 0.27 dB at ss_hot_bcs on the merged netlist and 0.02 dB with the extracted fingers kept apart, and their saturation 15.9 mV at ff_hot_low. The quadrature IIP3 keeps 0.24 dB at ss_hot and 0.36 dB at tt.
- The IF path's 1/f corner is 246 kHz at tt, against an aim of 100 kHz for FMCW beat tones. The injectors set it, and a corner of 100 kHz needs about four times their gate area in the drawn core (doc/failures.md).
- The Verilog-A model's IIP3 lies 2.3 to 3.7 dB above the transistors'.
- The quadrature's P1dB from the invariants bench lies 0.08 to 0.18 dB later than its former p1db bench put it, against the plan's 0.05 dB (doc/ci_time.md). The mixer's agrees within 0.04 dB.
- The SFDR records run on the model fitted at tt alone, and the transistor curves exist at tt alone, both on the earlier circuit.
- The quadrature version has no planted fault and no mismatch run.
- The limiters are single fingers and stand 0.905 µm either side of their centre, and x couples 0.072 fF more than y to gate_n in the extracted core, from no shape that was found.
- doc/failures.md keeps each design failure met on the way, and the known weakness of the injected share at ss_cold. doc/design_review.rst keeps the review's findings and the test or run that covers each.
