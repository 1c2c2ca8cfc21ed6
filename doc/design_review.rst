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
     - 1 dB steps from -18 to -10 dBm, interpolation between the two
       bracketing steps only.
     - Measurement tests with a cubic and a hard clip of known -14.0 dBm
       P1dB.
   * - R7
     - A startup bench with the LO running through the 10 us ramp at a 5 ps
       step takes 10 to 40 minutes a corner.
     - CI time.
     - The LO starts with a real edge at the ramp's end, and the step is
       coarse on the ramp.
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
       -27 dBm, a single-tone leak run, and a post script that refuses a
       figure whose products stand less than 20 dB above the leak or whose
       slope lies outside 2.6 to 3.4.
     - The iip3 bench at every corner, and the slope check's tests in
       tests/test_figures.py.
   * - F3
     - At tt, ss_cold and ff_cold the P1dB sweep ended at -10 dBm
       uncompressed and printed its top.
     - No measured p1db at three corners.
     - 1 dB steps go on to the first step past 1 dB of compression, at most
       to -3 dBm, and a sweep that never compresses fails.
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
