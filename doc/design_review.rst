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
