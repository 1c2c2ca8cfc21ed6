Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. The findings R1 to R9 came
from that review. C1 to C3 came from a second reading of the plan and were
each checked with the shortest simulation that could show them. Every finding
below held for the plan and changed it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - At ss_cold and 1.14 V, an LO crossing that meets the RF peak of the
       -14 dBm input needed about 1.23 V of stack, so the transconductors left
       saturation twice per LO period.
     - Blocks saturation and p1db.
     - LO peak at the quad gates cut to 0.20 V by a cap_cmim divider,
       v_locm taken from a quad-on-level replica, stack re-closed with the
       crossing at the RF peak as the worst instant.
     - The invariants bench prints the transconductor margin at the crossings
       apart from the conducting quad device's margin, at every corner
       (saturation row).
   * - R2
     - The gain arithmetic dropped the 1/(1 - L) factor and had no ceiling.
       Node gain reached about 4.1 at ss_cold against a window of about 3.4.
     - Blocks saturation and p1db.
     - Gain budgeted as a window on Gnode: at least 2.45 at the slowest hot
       corner and at most 3.9 at the highest-gain corner.
     - The gain bench prints Gnode beside CG at every corner. The p1db and
       invariants benches run at ss_cold.
   * - R3
     - The IF DC level is an open-loop difference of mirrored currents through
       rppd, and moved 40 to 80 mV at ss_cold.
     - Blocks saturation at ss_cold.
     - Long-L injectors, the gate networks' current counted in the replica's
       sink, the replica's density raised to absorb the gate networks' DC
       offset.
     - The gain bench prints x, y, VRL, v_inj and the follower outputs at
       every corner. The feedthrough bench prints the x-y offset of each seed.
   * - R4
     - The injector gate networks were either too noisy or, when small,
       loaded the v_inj replica beyond its current.
     - Fails noise_figure (stretch), reaches binding rows through R3.
     - k, RB and RC sized together from the injector's gm/ID, with the
       values of C3.
     - The noise bench lists each contributor. The loopgain bench prints the
       injector's gm/ID beside L.
   * - R5
     - Settling judged on raw waveforms can never pass with the LO running,
       since the supply current carries mA spikes at the LO rate.
     - False failure of settle.
     - Settling judged on 20 ns means against the final 100 ns mean.
     - Measurement test with a known time constant under a 4.8 GHz ripple.
       The startup bench at every corner.
   * - R6
     - P1dB points 4 dB apart with straight interpolation returned -14.5 dBm
       for a true -14.0 dBm.
     - False failure of p1db near its limit.
     - The bracketing pair filled in 1 dB steps, interpolation between the
       two bracketing steps only.
     - Measurement tests with a cubic and a hard clip of known -14.0 dBm
       P1dB.
   * - R7
     - A startup bench with the LO running through the 10 us ramp at a 5 ps
       step takes 10 to 40 minutes a corner.
     - CI time.
     - The LO starts with a real edge at the ramp's end, the step is coarse
       on the ramp, and the record ends 0.3 us after the ramp with a check
       that no quantity still drifts over its final 100 ns.
     - The README's table of bench times.
   * - R8
     - The commutated current holds a sum-frequency part near 4.8 GHz, so an
       unfiltered IF node peaks well above the IF amplitude.
     - Blocks saturation and p1db.
     - A cap_cmim across x and y puts the IF pole near 400 MHz.
     - The invariants bench prints the peak x-y voltage and the limiter
       current.
   * - R9
     - The injectors' channel noise reaches the IF directly, about as much as
       the transconductors', and the plan's noise budget left it out.
     - Fails noise_figure (stretch).
     - Noise budget counts the injectors and the gate networks.
     - The noise bench lists each contributor.
   * - C1
     - The core current was fixed by ibias, so gain followed the rppd value.
       At ss, 85 C, 1.14 V with bcs resistors (a crossing that no locked
       corner covers) the first circuit gave 4.5 dB.
     - Fails gain at a crossing.
     - The core current became a Widlar copy of ibias that falls as the rppd
       rises and grows with temperature, and the injection was raised to a
       third of the core current, so RL could grow at the same VRL.
     - The gain row of signoff/crossings.toml at the crossings that the
       specification's ranges allow.
   * - C2
     - Rows that must hold on extracted transistors (gain, IIP3 at typical,
       feedthrough) are judged on the schematic while no layout exists.
     - Binding rows unproven after layout.
     - An analog configuration that puts the extracted core back into the
       mixer benches, once the core is drawn.
     - Listed in signoff/pending until the drawn core exists.
   * - C3
     - RL also carries the gate networks' current, and each network loads its
       node. With the plan's RB and RC, typical gain would miss 6 dB.
     - Fails gain at typical.
     - RB and RC raised about threefold at the same k (1.35 kohm and
       7.6 kohm, 30 uA each), RL sized for the current it really carries, and
       the networks counted in Rnode and in the replica's sink.
     - The gain bench at every corner, and the loopgain bench.

Review of the first circuit
---------------------------

The first circuit was measured against its own rows once it had landed. The
findings F1 to F7 came from those measurements, on the schematic, and each
was repaired or is recorded below with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - Ten fixed seeds at ss_hot gave a saturation margin from -4.2 to
       +47.8 mV (three below zero) and a gain spread of 0.54 dB. The
       transconductor reference was one 1 um finger mirrored 24:1, and the
       nominal margin at ss_hot was 9 mV.
     - Fails saturation under mismatch.
     - Reference of eight transconductor fingers (24:8), long-channel
       v_inj sink, larger v_locm and vb_sf replicas, v_locm level fed by
       equal shares of an ibias copy and the Widlar current, LO peak at
       the quad gates cut to 0.18 V. At least 32 mV of nominal margin at
       every corner and crossing on the extracted core, and 10.0 to 54.0 mV
       over 20 seeds at ss_hot with a gain sigma of 0.20 dB.
     - signoff/mismatch.toml: gain, its sigma and saturation over 20 seeds
       at ss_hot, loop gain over 20 seeds at ff_cold.
   * - F2
     - At tt a single tone alone put a line at -70 dBc into the 20 MHz bin,
       because v_locm still drifted across the IIP3 window, and the IM3
       slope ran from 1.25 to 3.2 with the input level.
     - False figure of iip3.
     - Window from 250 ns, after the bias has settled, tones at -32 and
       -27 dBm, a single-tone leak window, and a refusal of any pair whose
       products stand less than 20 dB above the leak or whose slope lies
       outside 2.6 to 3.4. A refused pair steps down by 5 dB to -47 dBm,
       and the bench fails if no pair qualifies.
     - The iip3 bench at every corner, and the slope check's tests in
       tests/test_figures.py.
   * - F3
     - At tt, ss_cold and ff_cold the P1dB sweep ended at -10 dBm
       uncompressed and printed its top.
     - No measured p1db at three corners.
     - A staircase from -18 to -3 dBm in 3 dB steps, then the bracketing
       pair filled in 1 dB steps, and a staircase that never compresses
       fails.
     - The p1db bench at every corner.
   * - F4
     - The loop gain was measured with the quad at its crossing only. A
       switched quad leaves x and y a higher resistance.
     - Loop gain understated by about a quarter.
     - The loop is also broken with the quad held in each switched state,
       and the row takes the largest of the three.
     - The loopgain bench at every corner and over 20 seeds at ff_cold.
   * - F5
     - The planted fault's patch applied only with fuzz and an offset.
     - Fault check fragile.
     - Regenerated against the current cell. Once the core was drawn it
       moved to signoff/core.toml, where LVS must fail, and the mixer got
       a fault of its own in if_buffer.
     - The faults check of signoff/core.toml and signoff/mixer.toml.
   * - F6
     - This review quoted 23 uA per gate network where the cell says
       30 uA, which the operating point confirms.
     - Wrong figure in a document.
     - The C3 row now says 30 uA.
     - None needed.
   * - F7
     - The RB resistors carry about 40% of the output noise, and the
       injected share falls from about 0.33 at tt to 0.17 at ss_cold,
       because the v_inj replica does not see the divider offset
       k(VSG - VRL).
     - Costs noise_figure margin (stretch) and gain spread.
     - Not repaired. It is recorded in doc/failures.md as a known weakness.
     - The noise bench lists each contributor.

Review of the later work
------------------------

The plan's layout, model and quadrature sections were reviewed before that
work began. L1 to L6 are its findings. L2 and L4 concern the model, and L3
the quadrature version.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Once the core is extracted, it is flat and renumbered, so benches
       that reached into it by hierarchical names would find nothing.
     - Blocks loop_gain, saturation, no_latch and the noise estimate.
     - loopgain, invariants and noise are command benches that flatten the
       core and find their devices by terminal nets. The resistive
       comparison copies its blocks from cells/ at run time.
     - Every bench at tt on the extracted core, then the whole of CI.
   * - L2
     - A model gm from a DC sweep is the short-circuit gm, about 0.5 dB
       above the current that reaches the quad.
     - Blocks model_gain.
     - The model's conversion current comes from a core run with the LO
       buffer driving its gates and x and y held by voltage sources.
     - The model bench prints the fitted parameters and model_gain at every
       corner.
   * - L3
     - In the quadrature version a 25% LO with doubled RL raises node gain,
       puts a 4.8 GHz common-mode pulse on each node and lifts the gate
       high level.
     - Blocks the quadrature version.
     - Node gain budgeted back into the window by raising (1 - alpha)(1 - L)
       to about 0.8, 0.87 pF from each IF node to vss, and the quad gate
       feed 65 mV below v_locm so that the conducting gate reaches the
       mixer's level.
     - signoff/quadrature.toml holds gain, iip3, p1db, power, loop_gain,
       settle, saturation and no_latch rows with the specification's limits
       at the four corners.
   * - L4
     - The inverter chain delays the gate crossings by 40 to 67 degrees, so
       a model without an LO phase gets the leakage DC wrong.
     - Blocks the model's leakage records.
     - A fitted LO phase in the model, a first-order all-pass built with
       ddt on an internal node. A second all-pass on the RF carries the
       rest of the conversion's lag, from the transconductor, the d_p node
       and the quad's steering, which the gate drive's phase leaves out
       (theta_rf_deg, 13.6 degrees at tt).
     - tests/test_model.py checks both phases and the cos(phi - theta) law
       on the model alone, and doc/leakage.md compares the model with the
       transistors under leakage at 0 and 90 degrees.
   * - L5
     - Magic writes one MOS instance a finger (266 in the core), which slows
       every bench.
     - CI time.
     - One gain run at ss_cold took 131 s on the finger netlist and 23 s on
       a netlist that merges each device's fingers and keeps every
       extracted capacitor, which the configurations now name.
     - The bench times in the README.
   * - L6
     - LO lines drawn as mirror images with x and y on opposite halves add
       their coupling to the IF differentially.
     - Fails lo_feedthrough once extracted.
     - The LO pair runs together and twists once under each IF trunk.
     - lo_feedthrough over 20 seeds on the extracted core.

Review of the sign-off
----------------------

A later review read the netlists, the layout and the waveforms behind a
passing sign-off of commit b67491a and measured where the sign-off
overstated the design. S1 to S7 are its findings. That review numbered
them R1 to R7, and they take S here because R1 to R9 already name the
findings on the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - At ss_hot the conducting quad device lost saturation near -12.5 dBm
       while P1dB lay at -10.1 dBm, and at ss_cold the follower sinks left
       saturation from -13 dBm. The invariants bench looked at -14 dBm only.
     - Blocks saturation and no_latch.
     - The invariants benches step their bursts from -14 dBm in 1 dB steps
       up to each corner's own compression point and print the follower
       sinks' margin. The quad is 120 um with a 0.12 V gate swing, the
       injectors carry more of the core current, and the followers and
       sinks are 216/0.5 um and 144/1 um at 0.42 mA (doc/failures.md).
     - saturation, no_latch and sink_saturation at every corner in
       signoff/mixer.toml and signoff/crossings.toml, saturation over 20
       seeds at ss_hot in signoff/mismatch.toml, and the same rows in
       signoff/quadrature.toml, whose 125 um injectors compress each
       channel before its quad and transconductors leave saturation.
   * - S2
     - The merged core kept Magic's pre_layout=0, which drops the kit's
       gate-to-contact estimate, so each 60 um switch read 57 fF of gate
       against 84 fF on the schematic.
     - Overstates the LO swing and the gain of every extracted row.
     - layout/merge.py writes pre_layout=1 on every merged device.
     - tests/test_gate_capacitance.py compares one merged switch with the
       schematic's, and CI reran every extracted row.
   * - S3
     - The quad and the transconductor row were not common-centroid, so a
       linear gradient left an IF offset and a 2 f_LO term.
     - Offset and feedthrough under gradients.
     - Each switch in two point-symmetric halves about the array centre,
       mirrored transconductor units with both gate lines alike, and
       injectors and loads placed on one centroid each.
     - layout/core.py prints every matched group's centroid offsets,
       tests/test_centroids.py holds them at zero, and `make gradient`
       runs the gradient netlists (doc/layout.md).
   * - S4
     - The IIP3 bench refused ff_cold_wcs (slope 3.408), which left
       iip3_crossings without a figure, and blocked quieter followers.
     - No figure for a locked row at a crossing.
     - Both refusals stay. A refused pair steps both tones down 5 dB at a
       time to -47 dBm, and the bench fails if no pair qualifies.
     - iip3 at every corner of signoff/mixer.toml and
       signoff/crossings.toml, and tests/test_two_tone.py.
   * - S5
     - The IF path's 1/f corner was 721 kHz, with the followers and sinks
       62% of the noise at 100 kHz, too high for FMCW beat tones.
     - Costs NF at low beat frequencies.
     - The longer followers and sinks of S1 bring the corner to about
       237 kHz on the schematic core. The injectors then carry 56% at
       100 kHz, and a 100 kHz corner needs about four times their gate
       area, which lies in the drawn core (doc/failures.md).
     - The noise bench prints the NF per decade, the corner and each
       contributor's share.
   * - S6
     - Stale text on the LO couplings, the IF pole and the transconductor
       reference, and gain windows that start while v_locm settles.
     - Wrong figures in documents.
     - The comments and the README follow the design, and the gain
       benches print v_locm_drift_mv across their window.
     - The gain bench at every corner.
   * - S7
     - CI took 45.6 min on a clean clone, with the configurations one
       after another.
     - CI time.
     - Configurations run in two lanes, and the iip3, p1db, startup and
       feedthrough runs are shorter. doc/ci_time.md gives the CPU time of
       every bench.
     - Every configuration runs with a truncation-error tolerance of 20.
       The clean-clone run of commit 0d41033 took 55 min 27 s and passed,
       so the aim is not met and stands in signoff/pending after three
       recorded attempts. The stepped invariants benches of S1 dominate.

Review of the sign-off of commit 2bff54a
----------------------------------------

A review of the sign-off of commit 2bff54a compared its documents and rows
with the specification and reran cases that the rows leave out. M1 and M2
are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - The README claimed the mismatch seeds cover every corner, but at
       ss_cold the quad fails saturation under mismatch.
     - Overstates the design.
     - The README names each mismatch row's corner and the ss_cold failure.
     - None, no mismatch row runs at ss_cold.
   * - M2
     - On schematic transistors IIP3 missed -4 dBm at ff, 1.26 V, 85 C
       and ff_cold_wcs, injectors carrying 0.5 to 0.6 of the core current.
     - Fails a binding row.
     - Replica gate on a tap to v_inj, vdd and vss.
     - iip3_schematic in signoff/schematic.toml.

Review of the sign-off of commit 6c13027
----------------------------------------

A review of the documents of commit 6c13027 found M3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M3
     - The datasheet gave the least schematic IIP3 over all conditions,
       but fast transistors at 1.14 V, 85 C were never run there.
     - Overstates the design.
     - The documents name the seven corners run.
     - None.
