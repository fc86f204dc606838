Design review
=============

The plan was reviewed before design work by reading the specification and the plan side by side, by
hand calculation from the kit's model files. A second set of cases came later from the same kind of
reading. Every finding that held for the plan is listed here with the test or run that covers it.
Findings whose covering run does not exist yet are also in ``signoff/pending``. Figures in the
fixes come from schematic runs: the sign-off benches named in the last column, or design-time runs
of the core schematic (an operating point at 27 C, a 400 us supply ramp) that were not kept.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A bipolar copy of Q1 for the PTAT current has 14% sigma against Q1 (10% area sigma per
       npn13G2 instance), about 47 C of trip sigma, and its base current loads node A alone.
     - high
     - No bipolar is copied. Q1 and Q2 collectors are fed from PMOS diodes and folded back into
       node A and below R0 by cascoded NMOS mirrors, so the PTAT current lives on a MOS gate (pbp).
     - ``trip`` bench (trip8) at tt, slow and fast; ``function`` at every corner. The model's
       mismatch record with the bipolar area term is pending.
   * - 2
     - A 1:8 pair of single units has about 3 mV of delta-Vbe sigma, 9 C of trip sigma.
     - high
     - Q1 is 2 units and Q2 16. The stretch row is reported with its real figure.
     - Model mismatch record (trip8_spread), pending.
   * - 3
     - The kit's fixed 70 ohm rppd heads change R_L/R0 by 1.1 to 1.3% between corners when units
       differ, moving the trip by +3.5 C and -4.2 C.
     - high
     - Every resistor of the core is one rppd unit (0.5 um by 40 um) in series and parallel,
       written by ``sizing/ladder.py``. Fractional tap segments are parallel units.
     - ``trip`` bench at tt, slow and fast; ``python3 sizing/ladder.py --taps`` prints the tap
       ratios.
   * - 4
     - The trip budget assumed a Vbe of 0.78 V and left out crossed corners.
     - high
     - Budget rebuilt on the kit's Vbe (0.62 V at 0.165 uA per unit, 27 C).
     - ``trip`` at every corner; the crossed-corner runs outside CI are pending.
   * - 5
     - Two clock cycles per SAR bit behind a two-flop synchroniser decide on the previous trial.
     - medium
     - Three cycles per bit; the comparator has one clock period to settle after a trial.
     - ``offset`` (slow and fast, 10 seeds) and ``calibration`` run the SAR through the transistor
       comparator. The engine's own bench with a lagging comparator model is pending.
   * - 6
     - A shared bias makes the trim step scale with temperature, so a part calibrated at 0 C keeps
       up to 1.9 mV at 58 C.
     - medium
     - The comparator tail is a PTAT copy from pbp and the DAC takes the flat current from pbf.
     - ``offset`` at slow and fast. The run calibrating at 0 C and 110 C and reading at 58 C is
       pending.
   * - 7
     - ready showed only that the loop ran, so a slow ramp calibrated near 0.95 V.
     - high
     - ready needs the loop running and vdd - vref above a PMOS threshold (0.98 V at tt, 1.02 V at
       slow on a 400 us ramp). A result at code 0 or 63 is retried once.
     - ``calibration`` at every corner. The 10 ms and 100 ms ramps are pending.
   * - 8
     - With mirror mismatch, the zero-current state is stable up to 22 to 46% of the operating
       current; a start-up that lets go early leaves the loop dead.
     - high
     - The kick is released by a copy of Q1's collector current, which is near zero in the stuck
       state, and ready needs that copy to beat a sixth of the branch current.
     - ``startup`` bench, 10 seeds at tt, slow and fast, supply ramp and en restart.
   * - 9
     - 0.4 V above a 0.68 V ladder top leaves nothing at 1.08 V.
     - medium
     - The ladder mirror is a single PMOS copy and needs about 0.25 V.
     - Function bench at fast, 110 C, 1.08 V outside CI, pending.
   * - 10
     - With no hysteresis the flag toggles at a threshold.
     - medium
     - After done a comp-switched current lowers the falling threshold by about 1 mV.
     - Function bench with a falling code step and a .noise estimate, pending.
   * - 11
     - Budget closure note: power, calibration time and phase margin close with about 13 pF at vg.
     - note
     - The loop closes with 1.3 pF at pbf and 0.6 pF at each of nodes A and B.
     - ``loop`` bench (phase_margin) at tt, slow and fast; ``power`` at tt.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A
     - A start-up released on node A's voltage can park the loop with both bipolars nearly off,
       and ready would still rise.
     - high
     - Release and ready sense a copy of Q1's collector current (see finding 8).
     - ``startup`` bench, 10 seeds at every corner.
   * - B
     - A tap tree with code[0] and code[1] swapped passes every transistor row, because only code 8
       is swept and the function bench sees all flags equal at 0 C and 110 C.
     - high
     - Not built yet: the model's block run will drive the code pins of the transistor core and read
       all 16 tap ratios through the tree.
     - Pending with the model bench.
   * - C
     - The collector folds are local loops (gain about 17, three poles) that the probe at the main
       loop does not see.
     - medium
     - 0.6 pF at nodes A and B makes each node's pole dominate its fold loop.
     - Not covered yet: a loop bench that opens each fold is pending. The ``loop`` bench sees only
       the main loop.
   * - D
     - On a 100 ms ramp with en tied high, calibration can end below 1.08 V and keep a wrong trim.
     - medium
     - The pin table states that en must stay low until vdd reaches 1.08 V.
     - The 100 ms ramp run with mismatch is pending.
