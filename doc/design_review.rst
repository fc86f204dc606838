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
     - ``trip`` at every corner; ``core_trip`` and ``trip`` at the three crossings (rows
       ``core_trip8_crossed`` and ``trip8_crossed`` in ``signoff/crossings.toml``).
   * - 5
     - Two clock cycles per SAR bit behind a two-flop synchroniser decide on the previous trial.
     - medium
     - Three cycles per bit; the comparator has one clock period to settle after a trial.
     - ``offset`` (slow and fast, 10 seeds) and ``calibration`` run the SAR through the transistor
       comparator. The engine's Verilator bench (``logic``, row ``logic_bench``) runs every search
       against a comparator model that settles 9.9 us after each trial as well as at once.
   * - 6
     - A shared bias makes the trim step scale with temperature, so a part calibrated at 0 C keeps
       up to 1.9 mV at 58 C.
     - medium
     - The comparator tail is a PTAT copy from pbp and the DAC takes the flat current from pbf.
     - ``offset`` at slow and fast. ``trip`` calibrates at the corner's temperature (0 C at slow,
       110 C at fast) and reads the residual where the code-8 sweep trips, near 58 C (row
       ``residual_at_trip``).
   * - 7
     - ready showed only that the loop ran, so a slow ramp calibrated near 0.95 V.
     - high
     - ready needs the loop running and vdd - vref above a PMOS threshold (0.98 V at tt, 1.02 V at
       slow on a 400 us ramp). A result at code 0 or 63 is retried once.
     - ``calibration`` at every corner; ``ramp_en_tied`` on the drawn core at six corners (row
       ``en_tied_ready_supply`` in ``signoff/core.toml``). The 10 ms ramps run by hand
       (``make slow-ramps``); the 100 ms ramp has not finished (``signoff/pending``, slow-ramps).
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
     - Function bench with a falling code step; ``noise`` bench (a .noise estimate at the code-8
       trip, printed by ``make noise-estimate`` outside CI).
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
     - The drawn resistor array and tap tree are read through their code pins for all 16 codes
       against 283.15 / (283.15 + 6 n); a miswired tree moves a threshold by 6 C or more.
     - ``tap_select`` (row ``tap_select`` in ``signoff/core.toml``, at most 0.5 C, extracted, six
       corners). The model's block run will read the same ratios (pending with the model).
   * - C
     - The collector folds are local loops (gain about 17, three poles) that the probe at the main
       loop does not see.
     - medium
     - Each fold is opened on its own and compensated by a zero (R6 below).
     - ``fold_loop`` (rows ``fold_phase_margin`` and ``fold_gain_margin`` at every corner) and
       ``fold_ring``.
   * - D
     - On a 100 ms ramp with en tied high, calibration can end below 1.08 V and keep a wrong trim.
     - medium
     - The pin table states that en must stay low until vdd reaches 1.08 V.
     - The 100 ms ramp run with mismatch is pending.

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading its netlists, benches and logs and by running cases
on copies. Each finding below names the run or row that now covers it. Figures are from schematic
runs of the circuit as committed, named by their bench; runs in ``signoff/crossings.toml`` are rows
of the project's own.

R1: second operating point in ordinary use
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - At tt with en raised after a 400 us ramp the core settled with Q1 saturated and vref at
       1.12 V, and ready never rose. At ff, 110 C, 1.08 V with en tied high it ended at 0.98 V
       with ready high from 0.67 V.
   * - Severity
     - high
   * - Fix
     - A window on the PTAT current with its own reference from vdd through rhigh, a kick on the
       low edge only, a bounded reset of the mirror gates on the high edge and filtered verdicts
       (architecture, changes after the first circuit). Faults found while building it: the
       verdict filters charged at 3.6 nA instead of 30 nA, so a dead loop left ready high at
       ff, 110 C, 1.08 V; the supply-good test chattered while vref lagged the supply. The filter
       sources now match their bias diode, ready needs 8/17 of vdd above vref for about 30 us and
       vdd - vref above a PMOS threshold, and en low presets every verdict.
   * - Test or run
     - ``crossings`` rows ``en_late_ready_rises`` and ``en_late_vref_at_ready`` (tt, en at 500 us
       after a 400 us ramp: one rise, vref 0.77 mV from final), ``en_tied_*`` at tt, slow,
       fast, ff 110 C 1.08 V and the two passive crossings (one rise, at 1.08 V to 1.12 V).
       ``supply`` bench (row ``supply_hysteresis``): vdd swept up from a start-up at 1.08 V and
       down from one at 1.32 V, every point in the intended state, at most 0.5 uV apart.

R2: floating code pin and a kick that saturates the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - ``vc3 code3 {vdd}`` had no ground node. Start-up seeds stopped with 'timestep too small' in
       Q1 as the kick drove pbp toward saturation.
   * - Severity
     - high
   * - Fix
     - The source is grounded. The kick now stops when a half flat unit beats half the window
       reference, well before the mirror reaches its final current; at slow seed 3 pbp then
       falls no lower than 0.49 V (0.32 V before) and the high verdict does not fire.
   * - Test or run
     - ``startup`` at tt, slow and fast, 10 seeds each: every run finishes and no log holds a
       source without a value. Below about 0.7 V the kick cycles because the loop cannot hold
       itself. With trtol=1 the 10 ms ramps finish at tt, slow and fast (``make slow-ramps``),
       and the 100 ms ramp at tt still stops in Q1, at 49.8 ms (vdd 0.60 V) in its best run;
       listed in ``signoff/pending``.
       KLU noted a singular matrix at the unpowered first point of some start-up, offset,
       calibration and function runs, which a 1 Tohm shunt at every node did not remove. Every
       transient deck that starts unpowered now starts with uic, from the exact all-zero state,
       and carries no shunt (design note "Singular matrix at the unpowered point under KLU").

R3: offset at fast
~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Every fast seed tripped 1.2 mV to 4.0 mV below vref and four runs stalled.
   * - Severity
     - high
   * - Fix
     - A block run at fast ruled out leakage (28 pA, 22 uV across the source) and early
       decisions. The bench read tap and vref at the comparator's edge, after the edge had kicked
       the tap by 2.1 mV to 2.6 mV; it now reads 2 us before the edge. The comparator has its own
       PTAT bias branch, so no comparator edge reaches pbp.
   * - Test or run
     - ``offset`` at slow and fast, 10 seeds each: all 20 finish, 0.001 mV to 0.375 mV.

R4: trip spread before layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Code-8 trip from 55.1 C to 63.5 C over corners and crossings.
   * - Severity
     - high
   * - Fix
     - The core is centred between the extremes of its corners and crossings. After the 8:64 pair
       and the cascoded folds it sat 6 C low (51.8 C, 53.3 C and 51.0 C at tt, slow and fast, and
       48.8 C to 55.7 C at the crossings); R3 is now 63.375 units and the ladder 71.625 units,
       which also keeps the tap rounding under 0.24 C. The whole-circuit trip sweep had been biased
       0.75 C high by a 100 Gohm shunt on every node, which is gone (design notes).
   * - Test or run
     - ``core_trip`` (row ``core_trip8``, 54 C to 62 C, at tt, slow and fast) and the same bench at
       the crossings in ``signoff/crossings.toml`` (row ``core_trip8_crossed``). Design-time runs
       with 71.25 ladder units gave 57.6 C, 59.2 C and 56.6 C at tt, slow and fast, 56.6 C at ff,
       110 C, 1.08 V, 54.5 C with resistors wcs against bipolars bcs and 61.6 C the other way round;
       the final unit counts move these by about +0.2 C. ``trip`` (row ``trip8``) gives the whole
       circuit after calibration, 57.6 C at tt in a design-time run, and ``residual_at_trip`` the
       offset left by the calibration at the corner's temperature, read at the trip. Both benches
       now simulate the extracted core (design-time runs: 57.63 C, 59.28 C and 56.63 C at tt, slow
       and fast for ``trip8``).

R5: DC solutions in the wrong state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The loop bench at slow measured the saturated state. Nodes A and B sat 1.6 mV apart at
       fast.
   * - Severity
     - high
   * - Fix
     - ngspice took the end of a 10 us transient op as the operating point. Every DC bench now
       starts from a start-up transient, writes its state and solves Newton-only from it,
       refusing any fallback, and checks the intended state at every point. Most of the A to B
       difference at 110 C was gate tunnelling into pbf and the off current of the power-down
       and reset switches, which the OTA sinks by unbalancing its pair. The switches are now
       0.3/4 um, the OTA's tail is two copies of its diode, and a gate on the OTA's mirror
       returns part of the leakage. At the loop bench's operating point on the extracted core
       A to B is 0.097 mV at tt, 0.068 mV at slow, 0.348 mV at fast and 0.378 mV at fast with
       1.08 V (design-time runs of the loop bench, 0.90 mV at fast before). The fast figures
       are above the plan's 0.15 mV after three recorded attempts and stay listed.
   * - Test or run
     - ``loop``, ``trip``, ``supply`` and ``core_trip`` benches. The operating-point table is
       ``doc/operating_points.rst``, written from the ``optable`` bench at every corner of
       ``signoff/crossings.toml`` (row ``saturation_margin``).

R6: fold loops not opened
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The collector folds are local loops that the probe at the main loop does not open.
   * - Severity
     - medium
   * - Fix
     - A bench opens each fold in its own copy of the netlist, at the drain of the fold's output
       cascode, with the main loop held open at pbf for ac only, and opens the main loop at pbf
       with both folds closed. With the main loop closed, the Q1 fold reads a DC loop gain of
       -3.08 at every corner, because without that fold the main loop alone is positive feedback,
       so no margin can be read that way. The first figures were 23.8, 30.2 and 16.7 degrees for
       the Q1 fold and 45.2, 49.2 and 37.1 degrees for the Q2 fold (tt, slow, fast): the PTAT gate
       carries six unit gates and its pole (150 kHz to 200 kHz) sat under the folds' crossovers.
       Larger capacitors alone (12 pF at A and B, 15 pF at pbf) gave 52.8 and 48.9 degrees but
       start-up at slow took 144 us against the 100 us row. Six rppd units in series with the
       capacitor on node A (now 5.4 pF) and on Q2's base node (2.4 pF) put a zero under that
       pole.
   * - Test or run
     - ``fold_loop`` (row ``fold_phase_margin``, at least 45 degrees at every corner). Design-time
       runs of the mend: Q1 fold 67.2, Q2 fold 69.3 and main loop 57.9 degrees at tt, and 57.0,
       60.1 and 64.1 degrees at fast; start-up at slow 67.1 us (2 seeds).

R7: comparator resting at mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - With the tap 2 mV from vref, comp rested at mid-rail for 50 us.
   * - Severity
     - medium
   * - Fix
     - The hysteresis current is steered from a fixed bleeder and the comparator's bias is its
       own. comp now spends 0.26 us in all between 10% and 90% of the supply after done at tt.
   * - Test or run
     - ``function`` at tt, slow and fast (about 5 CPU minutes at tt, was 12 to 15): a falling step
       from code 1 to code 4 with the hysteresis engaged, and ``comp_midrail_us``. The post step
       fails the bench when the flag does not fall at that step, so the rows ``function_typical``
       and ``function`` hold it at every corner. The limit cycle between comparator and reference
       that first broke the step at tt was removed by giving the trim DAC its own flat bias
       (design note "Comparator and reference limit cycle"). The .noise estimate at the code-8
       trip (``benches/block/comparator_noise.sp`` at 58 C) is 74 uV rms input-referred at tt,
       76 uV at slow, 74 uV at fast, an estimate. The whole-circuit estimate of the ``noise``
       bench (``make noise-estimate``, outside CI) is 370 uV rms at tt and 377 uV at slow on the
       schematic, nearly all from the reference's own devices. It has no operating point at fast.

R8: ready supply figure without a kept run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - README gave ready at 0.98 V and 1.02 V from a run that was not kept.
   * - Severity
     - low
   * - Fix
     - The figure now comes from a kept row.
   * - Test or run
     - ``ramp_en_tied`` (row ``en_tied_ready_supply``, at least 1.0 V).

R9: rules of the changed start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The window, kick, bounded reset, filtered verdicts and the comparator's own bias change the
       architecture and need their runs and a review of their own.
   * - Severity
     - high
   * - Fix
     - Built as in R1 and R3. The first version was reviewed on its own ("Review of the changed
       start-up and reference" below), and the mends made after it (supply-good divider and
       filter, headroom term, presets, filter sources, kick release, 8:64 pair) had a review of
       their own ("Review of the second circuit's changes").
   * - Test or run
     - Intended state at every point of every DC sweep (``supply``, ``trip``, ``core_trip``,
       ``loop``). In ``signoff/crossings.toml``: supply steps of 1.08 V to 1.32 V and back in
       1 us after done with the clock stopped (rows ``supply_step_done`` and ``supply_step_flag``
       at tt, slow and fast, ``supply_step_near_flag`` at tt with code 4), and en held low
       through a 10 ms ramp and raised 1 ms later (rows ``en_low_ready_rises`` and
       ``en_low_vref_at_ready`` at tt).

R10: matching
~~~~~~~~~~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Core alone at tt, 30 seeds: trip sigma 20 C.
   * - Severity
     - high
   * - Fix
     - Mirrors, collector diodes and copies are 4/16 um units and the OTA pair 4/64 um. A
       design-time breakdown (10 seeds each, kit mismatch of one device kind at a time, 2:16
       pair) gave 5.9 C from the bipolars, 3.5 C from the MOS devices and 0.5 C from the
       resistors. The bipolar term is the kit's 10% area sigma per npn13G2 instance, so the pair
       is now 8 and 64 units. 30 seeds then give 5.8 C sigma (mean 57.8 C). Larger fold devices
       (4/64 um, then 2/32 um, with 9.6 pF at A and B) left the loop saturated or slow at some
       corner and were not kept.
   * - Test or run
     - ``core_trip`` with 30 seeds at tt (stretch row ``core_trip8_mismatch``, 3-sigma at most
       4 C), printed unmet.

Review of the changed start-up and reference
--------------------------------------------

The window start-up, bounded reset and the comparator's own bias branch were reviewed by working
cases through the specification and the changed plan, on copies of the netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Supply good trips at 0.96 V (slow), 0.91 V (tt), 0.83 V (fast), so the search can run
       below 1.0 V on a 10 ms ramp.
     - high
     - 8/17 of vdd against vref, held for about 30 us, and vdd - vref above a PMOS threshold.
     - ``en_tied_ready_supply`` at every corner of ``signoff/crossings.toml``.
   * - 2
     - Fold ratio errors enter the trip directly, about 7 C of sigma.
     - medium
     - Not fixed: larger fold devices lost the loop at some corner (R10).
     - ``core_trip8_mismatch``.
   * - 3
     - Q1 fold loop margin about 31 degrees.
     - medium
     - The fold bench measured 23.8, 30.2 and 16.7 degrees (tt, slow, fast). A resistor of six
       rppd units in series with the capacitor on node A, and the same on Q2's base node, put a
       zero under the PTAT gate's pole (see R6).
     - ``fold_loop`` (row ``fold_phase_margin``, at least 45 degrees at every corner).
   * - 4
     - Window reference spread 2.9:1 over corners, low edge above 0.2 uA at fast.
     - low
     - Not changed; the ramp rows hold at every corner and crossing.
     - ``en_tied_*`` rows.
   * - 5
     - Kick-switch leakage at 110 C moves A - B by 0.7 mV.
     - low
     - The middle node of the two kick switches is pulled to vdd while the kick is off.
     - ``supply`` (A - B printed) and ``core_trip`` at fast.
   * - 6
     - en low leaves the verdicts undefined, so ready pulses after en rises.
     - low
     - en low presets lo low and both filter nodes to vdd.
     - ``en_late_ready_rises``.
   * - 7
     - No base-current term in the trip budget.
     - low
     - Not changed; the trip rows are simulated with the kit's bipolar model.
     - ``core_trip8``, ``trip8``.
   * - 8
     - Power about 7.3 uW at tt.
     - low
     - Inside the 12 uW limit; the 6 uW stretch row stays missed.
     - ``power`` (7.47 uW).

Review of the second circuit's changes
--------------------------------------

The changes after the second circuit (window start-up with supply-good divider and headroom term,
verdict filters, kick release, 8:64 pair, cascoded folds, the trim DAC's own flat bias) were
reviewed from the specification and the changed plan alone, on ngspice decks built from the plan's
description with the kit's models (no netlist of the project was read). Cases marked "hand" were
computed, not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The Q1 fold around node A crosses near 0.8 MHz against fold-path poles at 0.2 MHz to
       0.3 MHz. In the plan deck the main loop's phase margin read 66 to 84 degrees while its gain
       margin was 5.1 dB at slow, and with 0.5 pF to 1 pF of wiring on the collector nodes the
       core rang and then oscillated, still reading 72 degrees.
     - high
     - The fold loops are now opened on their own and compensated with series resistors (R6),
       and the fold bench also reads every loop's gain margin. The main loop's was 8.7 dB at tt
       at 8.2 pF on pbf; the mirror-gate capacitor grew to lift it. A ring test puts 20 nA for
       200 ns into node A, once each way, after a start-up with uic.
     - ``fold_loop`` (rows ``fold_phase_margin`` and ``fold_gain_margin``, at least 10 dB at
       every corner); ``fold_ring`` (rows ``fold_ring_overshoot`` and ``fold_ring_swings``, at
       most 23% and two swings at every corner). On the schematic node A swings back by 9.4%,
       8.9% and 11.5% at tt, slow and fast. On the extracted core, simulated by adding its layout
       key to a copy of the configuration, it swings back by 8.8%, 7.9% and 11.4%. Both show two
       swings at fast and one elsewhere.
   * - N2
     - A supply step of 1.08 V to 1.32 V in 1 us moves tap - vref by up to 30 mV for 10 us to
       13 us, because pbp lags vdd, so a die within about 20 C of a threshold can see its flag
       glitch.
     - medium
     - Not changed. The same steps with code 4, whose threshold lies 7 C above the die at tt (just
       outside the 5 C trip tolerance), leave the flag low on the core's schematic; vref swings
       13.3 mV (design-time run for 6cab2e5). On the extracted core they raise it falsely
       ("Scitrip", section "Results").
     - ``supply_step_near_flag`` in ``signoff/crossings.toml`` at tt.
   * - N3
     - The flat term ends the kick while the PTAT current is still near zero in 6 of 7 plan-deck
       cases, so the loop needs a second kick, Q1's Vbc reaches 0.34 V to 0.55 V and ready comes
       near 135 us at slow.
     - medium
     - Not changed. The transistor start-up bench settles in 48 us to 67 us at every corner.
       It also counts kick episodes and reads Q1's largest Vbc: one kick in every start of the
       10 seeds at tt, slow and fast, and Vbc at most 199 mV at tt and 414 mV at slow, while at
       fast the junction is never forward-biased (schematic).
     - ``startup``, ``startup_kicks`` and ``q1_vbc_settled`` (Q1's forward bias where each start
       ends, at most 0.3 V; 10 seeds at every corner).
   * - N4
     - On 10 ms and 100 ms ramps with en tied high the search runs at about 1.02 V to 1.07 V,
       where vdd - vref is below the 0.6 V on which the comparator's headroom was set (hand).
     - medium
     - Not changed. On a 10 ms ramp at slow with two mismatch seeds the search ran from 1.033 V
       and 1.062 V and left residuals of 0.034 mV and 0.018 mV at 1.08 V (schematic of 65f89c1,
       run by hand, not repeated).
     - ``circuit_10ms`` in ``signoff/slow/ramps.toml`` (by hand); the 100 ms ramp is listed in
       ``signoff/pending`` (slow-ramps).
   * - N5
     - The fold copies do not see their diodes' drain voltages (0.1 V to 0.28 V apart), so the
       fold ratio is off by 2% to 5.5%, moving the code-8 trip by about 4 C and compressing the
       upper steps.
     - low
     - The centring (R4) absorbs the offset. The spread over corners and crossings is measured on
       transistors.
     - ``core_trip8``, ``core_trip8_crossed``; step sizes with the model (pending).
   * - N6
     - The 8:64 pair halves the delta-Vbe mismatch of the 2:16 pair (1.07 mV at 58 C), not a
       third of it.
     - low
     - Figure corrected in the changed plan.
     - ``core_trip8_mismatch`` (stretch, printed unmet).
   * - N7
     - The low edge reaches 0.24 uA at ff, 110 C, 1.32 V, above the plan's 0.2 uA rule, though
       still below half the PTAT current there.
     - low
     - Rule restated in the changed plan as at most half the same corner's PTAT current.
     - ``en_tied_*`` rows at every corner of ``signoff/crossings.toml``.

