Design notes
============

Failures met while building the circuit, each with its cause and the fix. Every figure
comes from a schematic run, at the typical corner unless a corner is named: the sign-off benches of
``signoff run signoff/scitrip.toml``, the block decks under ``benches/block/`` run with
``signoff sim``, or design-time decks of the core that were not kept (the 400 us supply ramp, the
operating-point and amplifier sweeps), which describe the block as it was at that step.

Reference
---------

Dead loop from a misnamed node
   The first reference kicked forever and drew its full kick current. Q1's collector was wired to
   an inner node while the port pbp, which biases the folds and the ladder, floated. The collector
   node is now pbp itself.

Error amplifier gain of 30
   Nodes A and B settled 3 mV apart, about 10 C of trip. Weak-inversion lv NMOS in this kit has an
   Early voltage of only 1 to 4 V, so a pair at l = 2 um gave little gain, and loads at a different
   current density put the amplifier's output away from its balance point. The pair is now
   2/8 um and the loads run at the main mirror's current density. The residual is 0.43 mV, which the
   ladder centring absorbs at tt.

Fold mirrors 15% high
   The ladder received 0.285 uA while R0 carried 0.327 uA. The NMOS fold mirrors sat at 0.28 V on
   the diode side and 0.61 V on the output side, and drain-induced barrier lowering added 15%. The
   folds are now cascoded four-transistor mirrors, which agree within 0.3%.

npn model stalls on a hard kick
   The en restart stopped with 'timestep too small' in an npn13G2 as the kick turned the pair on
   within one long step. Solver options did not help. The kick diode is now 0.3/4 um, which limits
   the kick to about 1 uA, and the start-up bench caps the step at 100 ns. The same stall hit the
   offset bench at the comparator's regenerative edge.

Weak loop at slow
   At slow the loop gain is only 11.8 dB (31.8 dB at tt), from the amplifier's low output
   resistance at 0 C, so nodes A and B sit further apart and the code-8 trip reads 55.1 C against
   58.1 C at tt. Not fixed yet; it is inside the trip limit.

Held in saturation on a slow ramp at fast
   On a 400 us ramp at the fast corner the reference sat from 0.79 V to 1.12 V with pbp near 0 V and
   vref following vdd, then recovered. Q1 saturates while the collector diode cannot supply it, and
   every PTAT copy turns fully on. The window start-up below replaced that circuit.

Nodes A and B apart at fast
   On the extracted core the loop bench put nodes A and B 0.90 mV apart at fast (110 C) against
   0.09 mV at tt. An operating-point table of the schematic at fast, read device by device, showed
   that the amplifier sinks 1.6 nA at its output, so its pair runs 1.6 nA apart. Gate tunnelling of
   the pmos gates on pbf (the five 4/16 mirror units, the tail copy, the start-up's copy and the trim
   DAC's copy, 544 um2 in all) puts 1.6 nA into pbf, of which the 256 um2 of mirror gates on x return
   0.75 nA through the mirror. The off-state current of the power-down switch and of the reset
   pull-up on pbf (0.3/0.5 um, 0.36 nA each) adds the rest. Junction leakage is balanced between
   the two sides and the start-up's kick switch leaks 5 pA.

   Both switches are now 0.3/4 um (0.06 nA each), and the amplifier's tail is two copies of its
   diode, because the 2/16 tail ran 4% under twice the diode's current at fast and 9% over at slow,
   which set x up to 8 mV off pbf. Loop bench on the extracted core, design-time runs of 091b8fe
   (with one 4/16 balance gate on x, described below) and of the version without it:

   .. list-table::
      :header-rows: 1

      * - Corner
        - A - B before (mV)
        - A - B with one balance gate (mV)
        - A - B without it (mV)
      * - tt
        - 0.09 (schematic)
        - 0.097
        -
      * - slow
        - -0.08 (schematic)
        - 0.068
        -
      * - fast
        - 0.90
        - 0.348
        - 0.563
      * - ff, 110 C, 1.08 V
        - 0.94 (schematic)
        - 0.378
        -

   A pmos gate on x, with source and drain on vdd, returns part of the gate current through the
   mirror, and its gate tunnels about 2.2 times as much as a saturated device's because its
   channel has no drain bias. 160 um2 there cancelled the offset (0.003, 0.030, 0.026 and 0.058 mV
   in the order of the table, extracted) but added 2.9 pF to the mirror pole. The loop lost 8 to 9
   degrees of phase margin, and a design-time supply-ramp run of the schematic at slow settled in
   100.0 us against 83.8 us before. 128 um2 settled in 97.9 us. One 4/16 unit settled in 86.4 us,
   but with it the fold bench's main-loop gain margin at slow fell to 9.91 dB against its 10 dB
   row (10.15 dB at tt), so the unit was taken out again: without it the same bench gives
   10.66 dB and 64.0 degrees at slow, and the loop bench 69.7 degrees at fast. Fast and ff at
   1.08 V stay above the plan's 0.15 mV and are listed as open. With the balance gate the code-8
   trip of the core moved from 56.51 C to 55.97 C at fast (extracted) and from 56.57 C to 56.03 C
   at ff, 110 C, 1.08 V (schematic).

Start-up and ready
------------------

ready high at 0.6 V
   On a 1 us ramp ready rose when vdd was 0.6 V, because ready used kick low as its running
   condition and the kick's pull-up is too weak to hold kick high at that supply. ready now needs a
   copy of Q1's collector current to beat a sixth of the branch current.

Running detector dead at low supply
   A running detector that compared the collector copy with a sixth of the branch current, with a
   leaking NMOS to settle the dead state, left the loop dead at slow on a 400 us ramp: at 0.5 V
   the logic could not kick, and leakage alone pulled the detector high. The kick went back to
   its weak pull-up, and the ratio detector now serves ready only.

Running detector that re-kicked a running loop
   A running detector with a fixed NMOS sink (four 0.15/20 um devices, gate on en) sank 0.67 uA at
   1.2 V, more than the collector copy, and kicked a running loop above 1.19 V at slow. The kick
   keeps a PMOS pull-up of 64 to 150 nA over corners, and ready uses the ratio detector above.

Supply-good threshold
   The PMOS that compares vdd with vref tripped at 1.13 V at 0.15/4 um (above the slow corner's
   supply) and at 0.84 V at 1/1 um. At 0.3/2 um it trips at 0.98 V at tt and 1.02 V at slow on a
   400 us ramp. On the 1 us ramp of the calibration bench, ready still rises about 0.3 us before
   vdd reaches 1.08 V, because vref is not up yet and the PMOS sees most of vdd. The engine's
   16-cycle wait covers that ramp (see the next note). Slower ramps are under "Slow supply ramps".

ready ahead of the reference at fast
   At fast on a 1 us ramp ready rises while vref still sits about 2 mV from its calibrated value.
   ``benches/ready_wait.sp`` is the offset bench with ready and cal saved, run by hand with
   ``signoff sim signoff/slow/ramps.toml ready_wait --corner fast`` (schematic, no mismatch, 4.0
   minutes of CPU). Counted from vdd reaching 1.08 V, ready rose at 40.1 us with vref 2.03 mV
   high, vref stayed within 1 mV of its calibrated value from 43.1 us, and the search started
   (cal high) at 214.2 us with vref 1.2 uV from that value. The residual after calibration was
   0.27 mV. The wait therefore covers the early ready with about 170 us to spare.

Slow supply ramps
   The core was run by hand on 10 ms supply ramps with en tied high (``make slow-ramps``, deck
   ``benches/ramp_10ms.sp``, schematic, no mismatch, trtol=1 as described under "Kick cycling at
   low supply"). The figures in the table are from runs on 65f89c1, before the later changes to
   the core, and were not repeated. vref is the value at the end of the run, and its error is read
   where ready rises.

   .. list-table::
      :header-rows: 1

      * - Ramp
        - Corner
        - ready rises
        - ready at (V)
        - vref (V)
        - vref error at ready (mV)
        - CPU (min)
      * - 10 ms
        - tt
        - 1
        - 1.027
        - 0.4745
        - 0.33
        - 8.0
      * - 10 ms
        - fast
        - 1
        - 1.033
        - 0.4705
        - 0.69
        - 6.6

   At slow the current circuit's ready rises twice on this ramp, on the schematic and on the
   extracted core alike: the first time well below 1.0 V, while vref is far from its value, and
   it falls again soon after. The whole circuit with en tied high does the same at slow: rst_n
   follows the first rise, so the engine starts and is reset, and done can rise before vdd
   reaches 1.08 V. For that reason the pin table ("Scitrip", section "Pins") asks for en to be
   held low until vdd has reached 1.08 V; the specification does not cover en tied high.

   The 100 ms ramp stopped in Q1 at tt (see "Kick cycling at low supply") and was not run at
   slow or fast.

   The whole circuit was run on a 10 ms ramp with en tied high (``benches/circuit_10ms.sp``, the
   offset bench's arrangement, schematic) at slow, where vdd - vref is least while the search
   runs, with two mismatch seeds (26 minutes of CPU each), on 65f89c1, and these runs were not
   repeated. The trim codes were 27 and 19, and read at 1.08 V after the ramp the residual offsets
   were 0.034 mV and 0.018 mV.

Comparator and trim DAC
-----------------------

Hysteresis that did not track
   A narrow bleeder beside wide pair devices gave 0.56 mV at slow and 2.9 mV at fast. The pair is
   now built from 0.3 um fingers and the bleeder is one identical finger, giving 0.96 to 1.69 mV.

comp stuck at 0.63 V at fast
   Switches steering the bleeder between o1p and vss were both half on during the transition and
   drained o1p. The bleeder is switched at its source, with a keeper on the idle node, which also
   cured the operating-point failures that the floating node caused.

First-stage gain of 40
   A single NMOS load at 0.3 V of drain has gm/gds of 40 to 55 at any length here. The loads are
   self-cascoded.

Resting at mid-rail near the trip
   With the tap within about 2 mV of vref after done (code 3 at 27 C), comp sat between 0.55 V and
   1.07 V for the whole 50 us window and the tap moved by 4 mV. The pair's gate charge kicks the
   tap, whose impedance is above 1 Mohm because the ladder is fed by a current source, and the
   kick fights the hysteresis. The flag stayed high, but that window took 28,000 time points of a
   1,400 us run. The comparator's bias is now its own and the hysteresis current is steered from a
   fixed bleeder; comp spends 0.26 us in all between 10% and 90% after done.

Offset at 110 C
   At fast, calibrated samples trip 1.2 to 4.0 mV below vref, while slow samples stay under
   0.4 mV. During calibration the input is shorted to vref, whose own leakage shift reaches both
   inputs; in use the input's gate and junction leakage flows through the 0.8 Mohm source alone.
   That explanation did not hold: the input current at 110 C is 28 pA (22 uV). The bench read tap
   and vref at the comparator's edge, after the edge had kicked the tap by 2.1 mV to 2.6 mV. It now
   reads them 2 us before the edge, and all 20 runs read 0.001 mV to 0.375 mV.

ngspice stalls at the comparator edge
   8 of 20 offset runs and 2 of 10 start-up runs stopped with 'timestep too small', named at an
   npn13G2, while the circuit moved smoothly (comp at 30 mV and rising). Self-heating on or off,
   tighter current and charge tolerances, a 100 Gohm shunt and a shorter step did not help. A
   filter on the comparator's PTAT bias (a PMOS resistor and 1.3 pF) cleared the typical run but
   not all seeds. A 20 fF wire load on comp and 500 iterations a time point cleared the failing
   seed that was traced, but 4 of 20 offset runs and 3 of 10 start-up runs still stall. With the
   comparator's own bias branch and the kick released earlier (below) every offset and start-up run
   finishes.

Comparator offset before trim
   No bench measures the comparator's own offset, but the trim codes that calibration settles on
   give it. In the clean-clone CI run of bf6779a the offset bench's ten mismatch seeds at slow
   settled on codes 26 to 39 (mean 32.6, sigma 4.4 codes), and the same seeds at fast within two
   codes of those. With a trim range of about 11.9 mV over 31.5 codes, about 0.38 mV a code, the
   comparator and DAC together have an offset sigma near 1.7 mV, inside the plan's 3 mV, from ten
   draws only.

Trim range against step
   A step of at most 0.4 mV and a range of at least +/-12 mV leave a window of 0.381 mV to 0.400 mV
   for the mean step with 6 bits, less what the comparator's systematic offset takes from one side.
   The first DAC kept the range (+/-15 mV) at a step of 0.48 mV at tt and 0.50 mV at fast. The step
   now spans 0.387 mV (ss, 0 C) to 0.396 mV (fast) in the block deck, so the window holds about
   1% either way.

Block decks on the plan's currents
   The block decks fed their bias stand-ins with the plan's 0.33 uA PTAT unit and 0.395 uA flat
   unit. The core gives 0.343 uA and 0.366 uA at tt and 27 C, so in the real circuit the DAC's
   current against the pair's gm was 11% lower than the decks showed: a deck step of 0.401 mV was
   about 0.357 mV, and the range about +/-11.3 mV. A design-time sweep of the core from 0 C to
   110 C (probes of one unit of pbp and pbf) gave the flat unit 0.367 uA at 0 C and 0.361 uA at
   110 C, and the PTAT unit within 0.4% of proportional to absolute temperature. The decks now use
   these tt currents, the flat one with its fall at high temperature. The same sweep at the other
   corners put the flat-to-PTAT ratio (scaled by temperature) within 1.1% of tt at 27 C (-0.9% with
   resistors high and bipolars low, +1.1% the other way, +0.2% at slow) and 1.5% below tt at 110 C at
   fast, which the decks do not see.

Trim step rising at high temperature
   With flat DAC current and PTAT tail the step should not move with temperature, but the deck's
   step rose 2.9% from 27 C to 110 C at tt. The pair's gm times Ut over its current falls from 0.747
   to 0.732 (the subthreshold slope rises with temperature), and the comparator's three mirrors
   deliver 1% less than PTAT at 110 C. A wider or shorter pair does not help (four times the width
   moved the fall by 0.1%). Leakage from the split node's well into the branch drains at 110 C is
   4.5% of each branch's current, but it only moves current between paths: the current that reaches
   the switches is the same as at 27 C. The step is set from the spread instead: two spare fingers
   went to ground, and a small device feeds about one unit into o1p at all codes, which put the
   largest step, at fast, at 0.396 mV and centres the range on the comparator's own offset. Without
   that device the trips sat 0.1 mV to 0.2 mV high, which cut the negative side to -11.97 mV at ss,
   0 C, 1.32 V. A full 2/4 um finger there added its drain to o1p and slowed the decision from 8.8 us
   to 9.0 us at tt; the 0.3/0.6 um device costs 0.1 us. The spare fingers were removed again when
   the comparator's bias diode went to a quarter unit (below).

Comparator current over budget
   The comparator drew 1.02 uA (comp low) and 1.37 uA (comp high) and the DAC 0.88 uA, against the
   plan's 0.78 uA for both. Two copy branches of a full unit each fed the comparator's pbc diode, two
   more fed the DAC's pflat diode, and the second stage took a full PTAT unit. Each copy is now a
   quarter unit (2/32 um, a unit's gate area, so pbp and pbf carry the same load as before) into a
   2/32 um NMOS diode. The DAC's side is mirrored at half into a diode of eight 2/8 um units in
   series, and the comparator's side whole into four 2/8 um units in series. The tail is 2/8 um
   units two in series and two in parallel, which is a unit's w/l at four times the diode's
   current. The copies of pbp and pbf have the same geometry, so their width error (4% to 5% against
   a 4/16 um unit, varying 2% with the corner) cancels in the step. With the comparator's diode at
   an eighth of a unit the two blocks drew 0.72 uA with comp low and 0.91 uA with comp high at tt.
   At a quarter unit the block deck gives 0.79 uA with comp low and 0.98 uA with comp high, so the
   budget is missed by 9 nA.
   The whole circuit's power at tt is 7.09 uW on the extracted core, against 7.01 uW recorded with
   the diode at an eighth.

Second stage at an eighth of a unit
   A second stage of 47 nA (eight 2/8 um in series) with a 0.3/12 um gain device slowed the
   decision at 0.3 mV overdrive from 8.8 us to 11.1 us at tt. The x2 node then needs o1p well past
   its trip level before it moves, and a larger gain device on o1p is slower still (1/8 um, 13.5
   us). Shorter gain devices trip o1p below o1m, which is fast at tt (0.3/3 um, 8.6 us) but at fast
   drops o1p to 0.15 V, where the loads leave saturation, and the trips move by 1.5 mV. The second
   stage is now half a unit (172 nA) with a 0.4/3 um gain device, so o1p trips 10 mV to 18 mV above
   o1m at every corner and the decision is 8.9 us at tt and 9.1 us at ss, 0 C, 1.32 V, against
   8.7 us and 9.0 us for the previous comparator on the same bias stand-ins. With comp high the two
   blocks draw more than the plan's 0.78 uA (0.98 uA with the pbc diode at a quarter unit), and
   that state stays listed as open.

No operating point at ss, 0 C
   Both block decks failed at slow (ss, 0 C, 1.08 V), and which case solved flipped with small
   changes. Newton from all nodes at zero diverged to NaN there, gmin and source stepping failed,
   and ngspice then fell back to a transient operating point whose end was not a DC solution: the
   nand stack's middle node sat at -0.14 V and pflat 30 mV to 80 mV from where its diode puts it.
   A transient start does not help by itself, because every later op starts again from the
   models' initial junction guesses. The block benches are now command benches. A supply ramp from
   the unpowered state, with the tap 30 mV under every trip, writes a start state for each trim
   code, and every later deck at that code takes it as nodesets and solves with plain Newton only.
   Each sweep leaves that state and runs upwards, and its first point must be the intended state
   (comp low, o1p under o1m, o1m between 0.15 V and 0.6 V, both bias copies within 50 mV of their
   stand-ins, supply currents within 25% of 1.5 PTAT units and 0.54 of a flat unit). The copies
   are checked at every point.

Plain Newton inside comp's transition
   With done low, fine sweeps of 1 uV steps or less stop where comp passes 0.1 V to 0.6 V (at
   slow, code 0, a region about 1 uV wide that no step of 15 nV to 1 uV crossed from either side,
   nor 500 iterations a point). Feeding xgain's gate from an ideal copy of o1p let the sweep
   through, so x2 reaches o1p through xgain's gate. The fine sweeps take 2.5 uV steps, which land
   past that region, and a stopped sweep is run again with 3 uV to 6 uV steps (code 31 at slow
   needed 3 uV). A coarse sweep is retried the same way: with both bias copies at an eighth of a
   unit a 0.2 mV step stopped at the trip at tt. The trip's code-8 sweep on the whole circuit
   stopped at the same place at slow (59.5 C, trip at 59.68 C) and got through on its 0.05 C
   retry. With done high the rising and
   falling trips are folds of the DC solution, which plain Newton cannot pass. The old deck's
   sweeps fell back to gmin stepping from zero during these sweeps, so the block bench no longer
   reports the hysteresis, which the function bench covers.

Decision runs
   The decision transients start from the same state and step the tap to 20 mV beyond the trip at
   1 us and to 0.3 mV past it at 40 us. A ramp through the trip stopped at the crossing at slow
   ('timestep too small'), and steps do not. They run with a 1 Tohm shunt at every node. Without a
   shunt the run found no pivot, and 100 Gohm made the rising decision at slow 5% faster
   (6.33 us against 6.66 us), so the decision at 0.3 mV overdrive is sensitive to pA.

   =========  ==========  ===========  ========  =========  ========  ========
   corner     code 0      code 63      step      DNL 31-32  idle      decision
   =========  ==========  ===========  ========  =========  ========  ========
   slow       +12.33 mV   -12.20 mV    0.389 mV  0.002      0.711 uA  7.90 us
   tt         +12.07 mV   -12.17 mV    0.385 mV  -0.002     0.788 uA  8.40 us
   fast       +12.30 mV   -12.43 mV    0.392 mV  -0.071     1.029 uA  6.64 us
   =========  ==========  ===========  ========  =========  ========  ========

   These are schematic runs of the block benches. The trips and step agree with the old decks at
   tt and fast within 0.01 mV, and at slow with the old deck's one run that solved. The decision
   is the falling one at every corner. The old deck gave 8.71 us at tt with no shunt and with the
   falling run started from an operating point above the trip.

Idle current still 8 nA over
   At tt with comp low the comparator's copy carries 89.5 nA, the pbc diode 97.5 nA and the tail
   388 nA. The diode gets 9% more than the copy because xbiasm's drain sits at pbc, well above
   xbiasn's. The range at tt has 0.6% to spare and the step at fast 2%, so the tail and the DAC
   current can only be cut together. Both bias copies at an eighth of a unit (1/32 um, the
   comparator's returned twice, the DAC's whole) gave 0.768 uA, but the step rose to 0.405 mV
   and the comparator's own share to 0.584 uA, because the narrow copies do not halve their
   current alike. It was not kept.

Whole circuit at slow with the quarter-unit comparator
   These runs use the extracted core with the schematic comparator, trim DAC and interface. The
   start-up bench holds the core alone.

   ===========  ===================================================  ======
   bench        result at slow                                       limit
   ===========  ===================================================  ======
   trip         code 31, trip8 59.68 C, residual 0.246 mV            1 mV (residual)
   offset       seeds 1 to 3: 0.033 mV to 0.233 mV (codes 23 to 42)  1 mV
   calibration  done 0.514 ms after the supply                       1 ms
   startup      seeds 1 and 2: 88.9 us and 91.7 us, one kick each    100 us
   ===========  ===================================================  ======

Bias mirrors returned high
   The 8 nA over the budget came from the NMOS mirrors that return each block's copy. xbiasm sat
   with its drain at pbc (0.68 V at tt) and xbiasn at nbias (0.25 V), and in this kit a 2/32 um
   NMOS in weak inversion still gains several percent of current over 0.4 V of drain. An
   operating-point deck of the bias branches alone, on the block benches' stand-ins, put the pbc
   diode's current at 1.091 times the copy's at tt, 1.056 at slow and 1.106 at fast. The DAC's
   halving mirror, whose drain sits at pflat, returned 1.042, 1.014 and 1.073 times half the copy.

   Each mirror now has a stacked cascode: a 2/8 um NMOS diode on top of the input diode, and a
   2/8 um device on the output (two in series in the DAC, which carry half the current at the same
   density). The output drain then sits at the input diode's voltage, and the same deck gives
   1.000, 0.999 and 1.001 for the comparator and 0.988, 0.984 and 0.995 for the DAC. The copies'
   drains move up to the cascode node (0.49 V at tt, 0.58 V at slow), which changes their current
   by 0.1%.

   The two errors had grown with supply and temperature, and their difference had held the step
   nearly flat over the corners. Without them the tail fell by 8%, the DAC by 5%, and the step rose
   to 0.395 mV at tt and 0.398 mV at fast. One spare 2/4 um finger from the split node to ground
   now takes 1/65 of the stack. That is the plan's fixed DAC current scaled down with the tail, and
   it leaves the step 1.5% above what the range needs at tt and 1.9% under its limit at fast.

   ======  ==========  ==========  ========  =========  ========  =========  ========
   corner  code 0      code 63     step      DNL 31-32  idle      comp high  decision
   ======  ==========  ==========  ========  =========  ========  =========  ========
   slow    +12.36 mV   -12.24 mV   0.390 mV  0.002      0.684 uA  0.641 uA   8.15 us
   tt      +12.18 mV   -12.30 mV   0.389 mV  -0.002     0.741 uA  0.714 uA   8.74 us
   fast    +12.29 mV   -12.43 mV   0.392 mV  -0.081     0.958 uA  0.939 uA   6.67 us
   ======  ==========  ==========  ========  =========  ========  =========  ========

   These are schematic runs of the block benches (``comparator_dc`` and ``comparator_step``). Idle
   is both blocks with comp low, comp high the comparator alone. At tt with comp low the comparator
   draws 0.535 uA and the DAC 0.206 uA, against 0.576 uA and 0.212 uA before. The plan's 0.78 uA
   budgets that idle state only. The decision at tt is 0.34 us slower, with 8% less tail current.

   The cascodes made plain Newton's stops inside comp's transition more frequent. At tt, code 0, the
   region where a fine sweep's point stops grew to about 2.5 uV, with gaps, while a slow transient
   ramp through the same trip shows no hysteresis (the crossings up and down agree within
   0.02 uV). Of the fine steps that divide the 1.5 mV span, from 2 uV to 7.5 uV, only 3.125, 4.6875
   and 6.25 uV passed there, so the fine sweeps now also try 3.125 uV and 6.25 uV. In the runs above
   the fine sweep took six attempts at tt (code 0), five at slow (code 0) and five at fast
   (code 31), where the previous comparator took one at tt and two at slow. Before the spare finger was added, the
   start-up ramp at slow, code 31, stalled at comp's first edge ('timestep too small') with a 20 ns
   step cap, where 10 ns and 40 ns got through, so a stalled start-up ramp is run again with those
   caps.

   The whole circuit with the cascoded comparator was run once a bench on the extracted core (the
   comparator, trim DAC and interface as schematics), against the clean-clone CI run of bf353ef:

   ==============================  =================================  ===========================
   bench, corner                   cascoded comparator                CI run of bf353ef
   ==============================  =================================  ===========================
   trip, tt                        57.88 C, residual 0.132 mV         57.88 C, 0.132 mV
   trip, slow                      59.78 C, residual 0.249 mV         59.78 C, 0.249 mV
   trip, fast                      56.38 C, residual 0.168 mV         56.39 C, 0.156 mV
   offset, slow, seeds 1 to 3      0.014, 0.207, 0.180 mV             0.005 to 0.470 mV (20 seeds)
   offset, fast, seeds 1 to 3      0.038, 0.178, 0.329 mV             0.002 to 0.299 mV (20 seeds)
   function, tt                    0 wrong flags                      0 wrong flags
   power, tt                       7.009 uW                           7.066 uW
   core_trip8_crossed, fast_low    56.46 C                            56.46 C
   ==============================  =================================  ===========================

   Every trip took code 31. The offset seeds settled on codes 31, 36 and 39 at slow and 31, 36 and
   37 at fast. The kit draws each device's mismatch with agauss in netlist order, so the cascodes,
   which come before the input pair, shift every later draw, and the codes do not compare seed by
   seed with the previous comparator's (23 to 42 at slow). Three seeds do not measure the offset's
   sigma.
   The pair, loads and DAC fingers are unchanged, and the cascodes move only the mirrors' ratios,
   which set the step. No run stalled or stopped. Power, function and the fast offset runs note gmin
   stepping at their unpowered first point, and so does the previous comparator in the same decks
   (power at tt, offset at fast with seeds 1 and 2, run again for this comparison).

Tap tree
--------

Leakage at fast and 110 C
   Switches of 0.3/0.13 um moved the selected tap by 672 uV at 110 C through drain-to-well leakage
   and gate tunnelling. Minimum switches bring it to 144 uV, about 0.1 C at code 8, still above the
   tree's own 50 uV target.

Junction leakage of the pmos switches
   An operating point of the block deck at fast, code 8, read device by device, put the leakage in
   the lv pmos switches. Each source and drain leaks about 4 pA into the n-well at the gate edge, 0.05
   pA for an nmos junction, and 0.2 pA to 1.2 pA of gate tunnelling for each nmos switch that is on. The
   60 pmos junctions feed about 240 pA into the ladder, and the tap of the deck's 0.8 Mohm ladder
   moved by 144 uV. A well held at t0 cut the tap error to 15 uV, but then the well's own leakage to
   the substrate would load the ladder top. The schematic does not model that junction, and the
   kit's deep n-well diode gives about 100 pA for the well's 75 um2 at fast, 88 uV. The pmos
   switches are now the kit's smallest thick-oxide device (sg13_hv_pmos, 0.3/0.4 um), which leaks
   about 0.26 pA a junction and has no gate tunnelling. Block deck, schematic:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Worst tap error (uV)
        - Largest path resistance (kohm)
      * - tt
        - 2.2
        - 692
      * - slow
        - 13.3
        - 106,000
      * - fast
        - 21.2
        - 57

   The largest path resistance at slow is at codes 0 to 4, where the deck applies taps of 0.60 V to
   0.68 V. At 0 C the ladder's top tap is about 0.49 V, and code 8 (0.49 V in the deck) has 1.9 Mohm.
   A design-time copy of the deck at ff, 110 C, 1.08 V gave 14.3 uV and at most 426 kohm (code 0).
   The tree's row of thick-oxide switches needs 0.62 um of n-well around the well ties among them
   (rule NW.e1), so the well is 2.3 um tall.

Benches
-------

Whole-circuit transients too slow
   A 100 us stretch took 35 s, two thirds of it in device evaluation of 631 rppd units and the MOS
   models, and around 100 time points at every clock edge. The rppd unit is now 40 um long (404
   instances) and the clock stops after calibration in the function, offset and power benches.

Loop phase that rises
   The two paths from pbf through nodes A and B subtract, so the loop phase rises above 0 degrees
   before crossover. The margin is taken as 180 degrees less the magnitude of the continuous phase.

make main read lines the bench no longer printed
   After the flag count moved into ``benches/measure.py``, the main job still looked for the old
   per-code lines and would have failed. It now prints the flag figures and the count.

Engine not loaded in the trip bench
   In the trip bench's own decks the d_cosim path kept ``$ROOT``, the library did not load, and done
   never rose, without an error from ngspice. The bench now writes ``$ROOT`` out as signoff does for
   decks.

DC sweep through the comparator's transition
   The trip sweep failed to converge at the trip temperature and at the first operating point. A
   100 Gohm shunt on every node (``rshunt``) lets it through. done is held low in the sweep, which
   leaves the rising trip in place. With reltol 1e-3 the same sweep read 56.9 C against 58.1 C at
   1e-4, so the trip bench keeps 1e-4.

Engine timing reading
   A comparator model updated on the rising clock edge is seen one edge late, and the 3-cycle SAR
   then decides every bit on stale data. The comparator must settle within one clock period after a
   trial, which the transistor comparator does (8.7 us at 0.3 mV overdrive at tt).

Noise deck solved from nothing
   The first whole-circuit noise deck solved every operating point from no starting state. At tt
   the operating point of its second sweep (40 C) failed plain Newton, gmin stepping and source
   stepping, ngspice fell back to a transient operating point, and the sweep then stopped at
   40.02 C with 'timestep too small' in Q1's npn13G2, so neither the trip nor the noise was read.
   The ``noise`` bench now starts the circuit with uic, finds the trip with a Newton-only sweep
   from that state, starts the circuit again just before the trip, and solves the noise run's
   operating point from the state of a fine sweep that ends 50 uV under the trip.

Noise densities read as powers
   The deck took the square root of onoise_spectrum over inoise_spectrum as the first-stage gain,
   and the bench's first run read 12.4 and 4.6 mV rms at the input. Without sqrnoise ngspice gives
   the spectra in V/rtHz and the totals in V rms, so the ratio itself is the gain: 152.6 at 1 Hz at
   tt, as an ac run with the probe driven at 1 V also gives.

Fine sweep stopped inside the comparator's transition
   In 2 mC steps plain Newton stopped where comp had risen to 0.15 V at tt (57.658 C) and to
   0.03 V at slow (59.284 C), with the default of 50 iterations a point. With up to 500 the slow
   sweep runs through, and comp goes from 0.10 V to 0.35 V to 0.91 V in three steps. A fresh
   operating point at the step where comp read 0.35 V did not converge, with o1p moving by 3 uV
   from one iteration to the next. The noise run is therefore biased 50 uV under the trip at the
   input, where the output stage rests low and the first stage's output is only 8 mV from its
   value at the trip.

No operating point near the trip at fast
   At fast every fresh Newton operating point near 57 C diverged to NaN at every node: from the
   state that a sweep down from 110 C reached at 57.25 C, from the same state written with full
   precision, from a start-up transient run at 57.25 C, and with the 1 Tohm shunt removed. With
   gmin and source stepping allowed, the transient operating point that followed landed at vref
   0.545 V, away from the intended state. Sweeps that continue from 110 C and the start-up
   transient at 57.25 C both work, so the noise bench has no operating point to run .noise from at
   fast and fails there. ngspice runs no .noise under KLU, so the estimate stays on the schematic
   core. Because it bounds no row and fails at one corner, it runs outside CI
   (``make noise-estimate``).

Ring pulses too close at fast
   With the ring test's two pulses 40 us apart, vref was still returning from the first at fast
   and moved 11 uV in the 20 us before the second, against a band of 37 uV. The main loop's tail
   decays with a time constant of about 4.5 us, so the pulses are now 60 us apart.

Noise at the code-8 trip
   The ``noise`` bench integrates the noise at o1p from 1 Hz to 100 MHz and refers it to the tap
   by the first stage's gain at 1 Hz, so flicker noise under 1 Hz is left out. The figures below
   are estimates from the schematic, with trim code 32. Nearly all of the noise comes from the
   reference's own devices, and the main mirror's two units into node A (xma1 and xma2) give the
   largest shares. The whole circuit therefore reads about five times the comparator's block deck
   (74 uV at tt), which feeds tap and vref through resistors. The core's rppd units make noise in
   the run, and their share is listed. At the tap's slope of about 1.5 mV/C the estimate is
   0.25 C rms, against a hand estimate of 0.15 mV rms in the Design review of the architecture
   (finding 10).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Input noise (uV rms)
        - Input noise (mC rms)
        - Core (uV rms)
        - Comparator and DAC (uV rms)
        - Core rppd (uV rms)
        - First-stage gain
        - Density at 1 kHz (uV/rtHz)
      * - tt
        - 370.1
        - 249
        - 366.3
        - 57.7
        - 90.9
        - 151.2
        - 2.21
      * - slow
        - 377.3
        - 258
        - 373.1
        - 69.7
        - 92.3
        - 149.5
        - 2.34
      * - fast
        - not run (see above)
        -
        -
        -
        -
        -
        -

Sum in braces inside a b source
   The whole-circuit ramp deck first wrote its input ramp as ``(time - {tramp + 610u})``. ngspice
   put the sum into the b source's expression without parentheses, which gave time - tramp + 610u,
   so the input reached its top at 9.79 ms, before the window where the offset is read, and the
   comparator never rose in that window. The calibration figures of that run stand, but it read
   no residual. The deck now gives each sum its own parameter, which the b sources read by name.

Second circuit
--------------

Verdict filters charged at an eighth of their current
   At ff, 110 C and 1.08 V, en tied high, the loop cycled between dead and saturated while ready
   stayed high. The filter sources were 0.3/20 um copies of a 1/8 um diode, so they charged the
   2 pF filter nodes with 3.6 nA against 30 nA of discharge, and leakage at 110 C held them near
   0.15 V. The bias diode is now the same 0.3/20 um device.

Supply good that chattered on a ramp
   8/17 of vdd against vref trips at 1.0 V once the loop regulates, but on a 400 us ramp vref lags
   the supply, and at ff, 110 C, 1.08 V ready rose four times between 0.84 V and 1.03 V. Below
   about 0.75 V vref follows vdd down and passes the test as well. Supply good now counts after
   holding for about 30 us, and ready also needs vdd - vref above a PMOS threshold.

Kick released too late
   At slow the kick held until the mirror carried well over its final current; nodes A and B lag by
   several us, so the loop overshot, pbp fell to 0.32 V with Q1 near saturation and the high
   verdict fired, and 2 of 10 start-up seeds stopped in ngspice. The flat copy that ends the kick is
   now half a unit, which ends it at about half the final current.

Bipolar area mismatch
   The kit draws every npn13G2 instance's area with 10% sigma. With a 2:16 pair that gave 5.9 C of
   code-8 sigma, more than all MOS devices together (3.5 C). The pair is 8:64 units, which lowers
   Vbe by about 36 mV and moved the code-8 trip to 45 C; R3 went from 61 to 63 units and the
   ladder from 78.5 to 72.5 units.

Fold output cascode in triode
   At tt the cascode of the Q2 fold output had 28 mV less Vds than Vdsat, because its source sits a
   diode's Vgs above ground and its drain at Q2's base. The cascode diodes are now four times wider,
   which lowers the output's source by about 70 mV. At fast (110 C) the bases sit lower still and
   both fold outputs are in triode by up to 117 mV. Wider fold devices (4/16 um) did not clear it at
   ff, 110 C, 1.08 V and broke the start-up op at fast, so they were not kept. Open.

Transient op in place of an operating point
   ngspice's op fell back to a 10 us transient op and took its end as the operating point, so DC
   benches measured whatever state the loop had reached after 10 us. The DC benches now run a
   start-up transient, write its state with ``wrnodev``, and solve a second deck of the same
   circuit from those nodesets with Newton only (``optran 1 0 0 0 1u 0``, no gmin or source
   stepping). A point that does not converge fails, and the log is checked for every fallback.
   Note that ``optran 0 ...`` switches Newton itself off, and that ``optran`` with a supply ramp
   leaves every source at zero for the points of a following sweep.

Supply sweep stopped at fast
   In the clean-clone CI runs of 78ff286 and bf353ef the supply bench's sweep down at fast stopped
   at 1.03 V with a singular matrix at the ladder's PTAT copy on the extracted core, while tt and
   slow swept to 1.0 V. The circuit is not the cause. A transient from the 1.32 V start-up state,
   with the supply ramped to 1.0 V in 400 us and then held, kept the intended state the whole way
   (vref 0.47152 V and a PTAT copy of 0.495 uA at 1.0 V, the values a dc point gives), and ready
   fell near 1.03 V, where the supply-good test trips by design.

   Two limits of plain Newton meet there. First, the sweep stops exactly where ready falls: in
   50 uV steps the last point solved was 1.03115 V, with vgood at 0.91 V and falling. With the
   start-up's devices replaced by sources at their state (a hand-made copy of the deck, not kept)
   the same sweep ran on to 1.0 V. The start-up schematic alone, with pbf, pbp and vref from ideal
   sources, gave the same points up and down, so there is no fold, but plain Newton missed the step
   where ready falls in 8 of 24 downward grids, and the upward sweep tried went across. On the
   extracted core 1 of 12 downward grids got across. Second, a fresh operating point at 1.0 V or
   1.03 V fails even from a settled transient state. The kit's npn13G2 alone, every terminal on a
   source, does not converge from ngspice's first guess at fast and 110 C with the base at 0.371 V
   and the collector at most voltages from 0.52 V to 0.55 V, which is Q2 in that supply range, and
   it converges once the device is started off. The same single-device test converges everywhere
   at 27 C but fails in bands at 60 C and 110 C with the typical models too. The old retries
   started 260 mV from the 1.32 V state, and their first point failed as well.

   Where the sweep stops, the bench now ramps the supply in a transient from the start-up state to
   the sweep's far end (``benches/supply_ramp.inc``) and sweeps back with plain Newton from that
   state to the last point solved, with every bipolar started off (``alter ... [off]``, which
   changes only Newton's first guess). Every point is checked for the intended state, and the fill
   must meet the sweep's last point within 10 uV of vref. At fast the sweep stopped after 1.04 V,
   the fill from 1.0 V met it there within 0.1 uV, and the row read 0.00015 mV
   (``signoff sim ... supply --corner fast`` on the extracted core).

Fallbacks that leave no note
   Two behaviours of ngspice 45 seen in the comparator's block benches: an op run after a tran in
   the same deck took 604 iterations and printed no fallback note, so a log without a note does not
   prove a plain Newton solution there; and option gminsteps=0 set in the control section without
   srcsteps=0 gave a wrong operating point with no warning (vdd read 0 V, inner nodes 0.1 V to
   0.3 V below ground). The Newton-only decks set both options and optran, and solve no op after a
   tran.

Sources with a DC value
   ngspice 45 uses a source's DC value for the op that starts a transient, so ``dc ... pwl(...)``
   gives no ramp. Start-up decks use pwl-only sources and the Newton-only decks DC-only sources.

Singular matrix at the unpowered point
   Every start-up transient notes a singular matrix at an rppd node of the ladder at t = 0, where
   every source is at zero, and gmin stepping then finds the unpowered solution. The note is
   accepted in transient decks only and refused in the Newton-only decks. The transient decks now
   start with uic and solve no operating point there (see "Singular matrix at the unpowered point
   under KLU").

Kick cycling at low supply
   Near 0.5 V the loop cannot hold itself, so each kick ends, the mirror falls back and the kick
   starts again, about every 9 us at tt. On a 10 ms ramp at tt with a 100 ns step cap the run
   stopped in Q1 at 4.35 ms (vdd 0.52 V). A run that saved Q1's nodes and currents showed the stop
   as the kick rose through about 0.21 V on a full 100 ns step, with Q1 carrying under 1 pA (Vbe
   0.26 V, Vbc -0.2 V). At its default trtol of 7, ngspice's truncation-error control had not
   shortened the step ahead of the kick's fast edge, and Newton then failed in Q1 at every shorter
   step down to 1e-19 s. With abstol=1e-11, with KLU and with the default iteration limit the run
   stopped the same way between 4.27 ms and 4.54 ms. With trtol=1 the step falls to about 20 ns on
   each kick edge by itself, and the 10 ms ramp finishes with 4% more time points, so the slow-ramp
   decks set trtol=1. The 100 ms ramp at tt, with trtol=1 and a 1 us cap, still stopped in Q1 at
   35.2 ms (vdd 0.42 V), where the step had already come down to about 100 ns, so there the step
   control is not the whole cause. With the 1 Tohm shunt as well it stopped in Q1 at 34.8 ms, and
   with abstol=1e-13 and chgtol=1e-16 added, as in the function bench, at 49.8 ms (vdd 0.60 V),
   47 CPU minutes into the run. Open; listed in ``signoff/pending``.

Offset read at the edge's kick
   See "Offset at 110 C" above: with the previous comparator and reference, tap and vref read at
   the comp edge gave -0.55 mV and -1.92 mV (fast seeds 2 and 3), and the same runs read 2 us
   earlier gave +0.29 mV and +0.23 mV.

DC sweep through the hysteresis fold
   In the comparator DC deck's done-high sweep, 1 uV steps let the solver follow an unstable
   mid-rail solution at ff, 110 C and 1.08 V (comp 0.53 V at +2.3 mV). With 10 uV steps the sweep
   gives 1.39 mV of hysteresis, as the transient does.

Loop probe sign
   The loop bench formed the current-injection ratio of Tian's method with the wrong sign. That
   doubled the DC loop gain at tt and turned the phase upward, so the margin read 119.6 degrees
   instead of 59.7 degrees, and at fast it flipped the computed gain negative and refused a stable
   loop. The ratio is now formed in ``benches/measure.py`` and checked against a toy loop of known
   gain (``tests/cases/loop_toy.sp``). The "Loop phase that rises" note above came from the same
   error. On that version, without the mirror-gate capacitor the margin fell to 31 degrees at tt,
   23 at slow and 44 at fast. With the fold zeros and 12 pF at pbf, the same capacitor removed leaves
   the loop unsettled at the end of the 300 us start-up (ngspice stalls in Q1 at tt and slow, and
   vref at fast sits 155 mV from the operating point), so the loop bench fails plainly. The planted
   circuit fault now leaves out the fold zeros' resistors instead, which the fold bench measures.

Sweep handover
   The trip sweep holds done low while the calibration ends with done high. The NAND stacks behind
   done then lose their drive and plain Newton diverged from the calibration state at slow and
   fast. A DC step of done from vdd to 0 at the corner temperature now hands a consistent state to
   the sweep. At tt the sweep still stops inside the comparator's transition (53.25 C).

Comparator and reference limit cycle
   At tt the function bench's falling code step read the tap 6.2 mV above vref. A run saving tap,
   ladder top, vref, pbp, pbf, comp and the tree nodes showed the cause: the trim DAC's split node
   and branch drains follow o1p, and their gate charge moved pbf by 1 mV to 2 mV at each comparator
   edge. The reference loop then rang for about 30 us at about 3.5 us a period, and near a threshold
   comp re-triggered on every ring, so the ladder top swung 33 mV peak to peak. The tap tree, cal
   switch and leakage were ruled out (tap, tree nodes and comparator input agree within 0.1 mV).
   The DAC now takes its own flat bias: one 4/16 um copy of pbf into a 2/32 um NMOS mirror and a
   local PMOS diode, and every DAC gate sits on that diode. The mirror-gate capacitor grew from
   5.4 pF to 8.2 pF to replace the gate capacitance the loop had relied on. With it the function
   bench gives no flag error at tt and the loop's margin is 57.2, 54.3 and 63.8 degrees (tt, slow,
   fast). The function bench samples the flag once per code and cannot see such a cycle; a count of
   comp edges per held code would.

Trip centred 6 C low
   The whole circuit's trip at slow and fast (54.4 C and 52.6 C) was first put down to the limit
   cycle above, against core trips of about 58 C taken on an earlier version of the core. The core
   alone, run again on the version that had the 8:64 pair and the wider cascode diodes, tripped at
   51.8 C, 53.3 C and 51.0 C (tt, slow, fast) and at 51.0 C, 48.8 C and 55.7 C at the crossings
   (fast process at 110 C and 1.08 V, resistors high against bipolars low, and the reverse), so the
   whole circuit was right and the core was off centre. The ladder went from 72.5 to 71.25 units,
   which centres the spread: 57.6 C, 59.2 C and 56.6 C at tt, slow and fast and 56.6 C, 54.5 C and
   61.6 C at the three crossings (``core_trip`` and ``core_trip8_crossed``). Tap rounding rose to
   0.41 C at code 15, and the extracted array and tree then read 0.58 C at fast against the 0.5 C of
   ``tap_select``. R3 is now 63.375 units and the ladder 71.625 units, the pair of eighth-unit counts
   with the least tap rounding (0.24 C) that keeps the centre within 0.25 C; the extracted array and
   tree read 0.36 C at fast.

Shunt that moved the trip
   The trip sweep set ``rshunt=1e11`` so that plain Newton got through the comparator's transition.
   A shunt of 100 Gohm on each of the ladder's 280 nodes bleeds about 1 nA of its 0.35 uA, which
   put the tap 1.2 mV low and the trip 0.75 C high at tt (58.38 C against 57.63 C without it). The
   shunt is gone. Where plain Newton stops inside the transition, at a point that moves with the
   sweep's history, the bench sweeps a window from 0.5 C before the stop to 1.5 C after it from the
   same starting state, in 0.01 C steps and then, if those stop as well, in 0.05 C steps, which
   jump the point. At resistors high against bipolars low the core sweep stopped at 54.53 C with
   0.01 C and 0.002 C steps and went through with 0.05 C steps. In the whole circuit at tt every
   step (0.25 C, 0.05 C, 0.01 C) stopped at 57.57 C in a CI run, so the trip sweep now carries a
   1 Tohm shunt, which bleeds about 0.1 nA from the ladder (about 0.08 C of trip) and got through.

Fold loops under the main loop
   The collector folds are local loops with a DC gain near 18 (25 dB). Opened on their own, with
   the main loop held open at pbf for ac only, the Q1 fold read 23.8, 30.2 and 16.7 degrees at tt,
   slow and fast. Its second pole is the PTAT gate pbp, which carries six 4/16 um gates fed by one
   diode (150 kHz to 200 kHz). Four times the capacitance on nodes A and B gave 48.7 degrees at tt
   but cost the main loop 20 degrees, and 12 pF on A and B with 15 pF on pbf started too slowly at
   slow (144 us against 100 us). Six rppd units in series with the capacitor on node A and on Q2's
   base node put a zero under the pbp pole: 67.2 and 69.3 degrees at tt. With the main loop closed
   the Q1 fold reads a DC return ratio of -3.08, because without that fold the main loop alone is
   positive feedback, so no margin can be read that way.

Main loop gain margin
   With the fold zeros the main loop read 57.9 degrees of phase margin at tt but only 8.7 dB of gain
   margin, with the phase through -180 degrees at 83 kHz, three times its crossover: node A's
   capacitor now sits behind 120 kohm and its pole came down near the crossover.

Saturation margin at 110 C, third attempt
   With the fold outputs' cascodes removed (diode stacks kept, so the PMOS copies still see their
   diodes' drain voltage), the worst device at ff, 110 C, 1.08 V was the OTA tail at -18.4 mV, and
   the code-8 trip moved from 57.6 C to 71.4 C at tt because the outputs no longer saw their
   diodes' drain voltage. Not kept; the row stays listed with its three attempts.

Blocks at the crossings
   Each block's shortest bench was run once at the three crossings of ``signoff/crossings.toml``
   that the detector's own configuration does not carry (ff, 110 C, 1.08 V, and tt with resistors
   wcs against bipolars bcs and the reverse), with ``signoff sim`` on a copy of
   ``signoff/scitrip.toml`` that had those corners and no rows (extracted core, the other blocks
   schematic; slow and cold is the slow corner itself). The core's own rows run there in CI.

   ===================  ==============================================  =================
   bench                ff, 110 C, 1.08 V                               passives crossed
   ===================  ==============================================  =================
   comparator_dc        reach +12.38 / -12.43 mV, step 0.394 mV,         as at tt
                        mid-code dnl -0.014 steps, idle 1.001 uA
   comparator_step      decision 6.70 us                                 as at tt
   trip                 56.63 C, residual 0.118 mV, code 31, once the    54.88 C and 61.88 C,
                        handover crossed the edge of done (below)        residual 0.254 mV and
                                                                         0.098 mV, code 31
   ===================  ==============================================  =================

   The comparator's block benches bias it from kit diodes fed by current sources, so they do not
   see the resistor and bipolar corners, which reach it through the core in the ``trip`` runs.
   At ff, 110 C, 1.08 V the ``trip`` bench's handover, the dc step of done from vdd to 0 that
   starts every sweep, found no Newton solution at its first point, which is the calibration's own
   final state: KLU noted a singular matrix at Q2's collector (xref_c2) with 652 warnings of rppd
   voltages beyond vmax, and the iterations ran out. A transient handover from the same state
   (uic with the state as initial conditions and done ramped to 0 in 2 us), run by hand, stopped
   with 'timestep too small' at node en 0.3 us after the ramp. The core alone sweeps there
   (``core_trip8_crossed``, 56.46 C). The stop was later found at the edge of done, not at the
   first point (next note).

Handover stopped at the edge of done
   The first point of the handover at ff, 110 C, 1.08 V did converge. The dc step kept 26 points,
   d_done from 1.08 V to 0.58 V, and stopped at 0.56 V, where done falls. After a failed step
   ngspice's dc sweep tries a fresh operating point from the nodesets, and the singular matrix was
   noted there. The state that wrnodev writes after such a stop is the failed iterate, all NaN.

   The cause is the gain of the done buffer. Between d_done 0.5665 V and 0.5645 V done falls from
   0.68 V to 0.36 V, about 2000 times the step of its input, and near done = 0.54 V the
   comparator's hold gate switches, which moves the hysteresis current from o1p to o1m and o1p by
   50 mV. Plain Newton from the last point solved does not reach the next one across that edge in
   steps of 1 mV, 100 uV or 50 uV of d_done, and does in steps of 20 uV, 10 uV and 5 uV
   (design-time decks from the same state, not kept). The points solved in 5 uV steps are
   continuous and comp, vref and the ladder top do not move, so there is no fold. At tt, slow and
   fast the 20 mV grid steps across.

   The npn13G2 trap of the supply sweep is not the cause here. Q2's collector sits at 0.600 V and
   Q1's at 0.603 V at this corner, outside the band in which one device with its base at 0.371 V
   and every terminal on a source fails from ngspice's first guess (most collector voltages from
   0.49 V to 0.55 V).
   With all 72 bipolars started off the handover stopped at the same point, and fresh operating
   points at d_done from 0.560 V to 0.570 V failed at the same values with and without off.

   Where the coarse steps stop, the bench now runs them again to the last point solved, steps done
   from that state over the next two coarse steps in steps of about 5 uV, and goes on in coarse
   steps from there. Every step is plain Newton, every point is checked for the intended state,
   and done must end low. At ff, 110 C, 1.08 V the fine part is 8,000 points (about 55 s of CPU)
   and the trip reads 56.63 C with a residual of 0.118 mV on the extracted core and 56.63 C with
   0.102 mV on the schematic (``signoff sim``, 4.3 CPU minutes each). At tt, slow and fast the
   coarse steps get through, and the trip and residual are as before: 57.88 C, 59.78 C and
   56.38 C, 0.132 mV, 0.249 mV and 0.168 mV. The trip at the three crossings is now the row
   ``trip8_crossed`` of ``signoff/crossings.toml``, which runs the schematic: 56.63 C, 54.88 C and
   61.88 C with residuals of 0.102 mV, 0.249 mV and 0.092 mV, code 31 at each (``signoff sim``,
   4.3, 3.0 and 2.7 CPU minutes).

Q1 forward-biased during start-up
   The plan allows the collector diodes to forward-bias Q1's and Q2's base-collector junctions by
   up to 0.3 V in the settled loop, for headroom at 1.08 V. While the loop starts at slow, the
   ``startup`` bench reads up to 0.41 V across Q1's junction (``q1_vbc_max_mv``, no mismatch,
   ``signoff sim``), for about 0.3 us of each start, as the kick brings node A up ahead of pbp. At
   the end of the same run the junction sits at 0.103 V. The excursion is a transient
   saturation inside the kick and bounds nothing in the plan; the settled figure is what the plan
   budgets, and the bench now prints it for each start (``q1_vbc_settled_mv``, 103 mV at slow in
   the same kind of run), held under 300 mV by the row ``q1_vbc_settled`` at every corner with the
   start-up row's 10 seeds.

Layout
------

MIM capacitors beside the devices
   The DRC decks accept a MIM capacitor over transistors, but the kit's LVS deck does not recognise
   a MIM drawn over device layers (reported on the kit's public issue tracker as issue 96). Every
   capacitor of the reference is therefore placed beside the devices, and they take about 40% of
   the reference's 44,900 um2.

MIM area limit
   The kit allows at most 5625 um2 in one MIM (rule MIM.g). The 12 pF mirror-gate capacitor of the
   schematic (90 um square) is drawn as four 45 um squares in parallel, which LVS merges. The extra
   edge adds about 14 fF, about 0.1%.

Ladder picture out of date
   The ladder's picture was not redrawn when the ladder went to 71.625 units; ``make layout-png``
   now writes every picture from the same build.

Wire loads once the core is drawn
   The core's schematic lost its estimated wire loads when the core was drawn, because LVS of the
   drawn core must not see them. The extracted core carries its own wiring. The wires between the
   core and the comparator and trim DAC are not drawn, so their estimates (30 fF on pbf and on pbp)
   sit at the top level and in the benches that instantiate the core.

Shorted npn dummies and the operating point
   With the drawn core in the detector's configuration, every operating point from the start-up
   state failed at tt ("Too many iterations without convergence"), with every node voltage still at
   its nodeset. Removing device groups from the extracted netlist one at a time pointed at the 38
   npn13G2 dummies, whose four terminals are all on vss. A deck with one npn13G2 on one net and a
   resistor divider, run by hand and not kept, fails the same way in ngspice 45 with the kit's
   model: the self-heating node goes to NaN ("The temperature limiting function received NaN"), and
   with self-heating off the emitter current flips sign at each step. Options did not help (gmin,
   rshunt, abstol, vntol, pivtol, KLU, more iterations); only a base-emitter voltage above about 80
   mV converged. The benches therefore simulate Magic's extraction without those dummies (``make
   extracted``, which runs ``layout/simulated.py``). A shorted dummy carries no current and its
   capacitances lie between one net and itself, and LVS drops it too. The loop bench at tt then
   gives vref 0.47442 V and a phase margin of 64.7 degrees, against 0.47442 V and 64.9 degrees on
   the schematic.

Self-heating in the extracted core
   The schematic turns the npn13G2's self-heating off (it is nil at 40 nA a unit), but an
   extraction carries no model switch, so every extracted bipolar ran with the kit's default,
   self-heating on. With the new comparator the whole-circuit trip sweep at tt then stopped at its
   first operating point with "The temperature limiting function received NaN" and a singular
   matrix, under KLU and under Sparse 1.3 alike. ``layout/simulated.py`` now gives every kept
   npn13G2 the schematic's ``selft=0``.

Fill-in of the extracted core
   A start-up transient of the extracted core ran about 50 times slower than the schematic's. Its
   Newton iterations and time points were the same, and the time went into factoring: with
   Magic's coupling capacitors, Sparse 1.3 left 239,000 fill-in entries against 6,000 for the
   schematic. KLU orders the matrix before it factors it, and with ``[spice] options = "klu"``
   in the detector's and the core's configurations the same 1 us run takes 1.8 s instead of 60 s.
   The loop bench gives the same phase margin (64.688 degrees at tt) with either solver.

Extracted core at the three corners
   ``signoff sim`` on the extracted core (design-time runs of each bench at one corner, with the
   kit's self-heating still on, before the fix below) gave a
   code-8 trip of 57.63 C, 59.28 C and 56.63 C (tt, slow, fast) against 57.62 C, 59.28 C and
   56.62 C on the schematic, loop phase margins of 64.7, 62.7 and 69.8 degrees, fold-loop phase
   margins of 61.2, 62.7 and 51.9 degrees and fold gain margins of 10.7, 10.2 and 11.7 dB. The
   fold margins fell by up to 5 degrees at fast, and the gain margin at slow is 0.2 dB above its
   10 dB row. Start-up at tt over the 10 seeds took 57.3 us to 59.7 us (56.5 us to 58.6 us on the
   schematic), at about 2 minutes of CPU a seed.


Planted fold fault on the extracted core
   Once the detector's benches simulated the extracted core, a fault patched into the reference's
   schematic alone no longer reached any simulation. The fold-zero fault now also wires each drawn
   compensation string back to the node it hangs from, so the layout still matches the schematic
   and ``make extracted`` rebuilds the simulated netlist. A design-time run of the fault copy gave a
   fold phase margin of 34.5 degrees at tt on the extracted core (61.2 degrees without it).

Comparator bias diode at an eighth of a unit
   With the comparator on quarter-unit copies, the core's code-8 temperature sweep at ff, 110 C,
   1.08 V (``core_trip8_crossed``) stopped at 56.5 C, the last point before comp fell, and the first
   retry found no operating point at 57 C, so the bench ended there. Transients held at 56.0 C and
   56.5 C, each started from the other side's state, settled to one state each (comp low at 56.0 C,
   comp high at 56.5 C). The circuit has one solution there, and plain Newton failed to reach it.

   The pbc diode ran at an eighth of a PTAT unit (43 nA at tt), while the tail and the second-stage
   source on pbc each drew 25 pA to 95 pA of gate current at 56 C. The second-stage source's gate
   current moved from 25 pA to 87 pA as x2 swung, so x2 reached pbc, and through pbc the tail. In a
   design-time comparator deck at ff and 1.08 V with a tap that follows temperature, 3 of 20 offsets
   of the 0.5 C sweep grid stopped at the decision. None stopped with the source's gates driven from
   pbc through an ideal buffer, and none with the previous comparator (a unit diode). The same diode
   left the step deck with no operating point at slow (NaN at every node).

   The copy now returns whole into a diode of four 2/8 um units, at a quarter unit. In the same
   comparator deck 2 of 60 grid offsets still stop (run with the DAC's spare fingers), and the
   core's sweep at ff, 110 C, 1.08 V gets through on its own grid (56.57 C). Less of the diode's
   current is lost to leakage, so the tail rose by about 3% and the step at tt fell to 0.372 mV. The
   DAC's two spare fingers were removed, which puts the step back at 0.385 mV. With them the step
   deck solved at slow, and without them both block decks again find no operating point there (the
   step deck's first point, and in the DC deck a fine sweep that starts from the previous sweep's
   end). The first point at slow is therefore still marginal, and its cause is not found.

   A retry of a sweep at ff and 110 C cannot rescue a stop like this one, because a fresh Newton
   point at 57 C from the 110 C start-up state does not converge with either comparator, as for the
   noise estimate above.

Trip sweep stopped at the fold
   In the clean-clone CI run of 3977788 the whole-circuit trip sweep at tt on the extracted core
   stopped at 57.65 C in its first sweep and in both retries (0.05 C and 0.01 C steps), where the
   comparator's hysteresis folds the solution. From the same state, steps of 0.1, 0.2, 0.03 and
   0.02 C got through to 90 C and 0.07 C stopped at 57.63 C, so whether a step lands past the fold
   depends on where the grid falls. The sweeps now retry with 0.1 C and 0.02 C steps as well, and
   every point of every retry is still checked for the intended state.

Trip sweep noted a singular matrix
   In the clean-clone CI run of bf353ef, 2 of the 30 mismatch seeds of ``core_trip`` at tt gave no
   trip, and a run of all 30 on 2999619 failed at the same two (seeds 18 and 22). In both the first
   sweep stopped after 61 C, just past the trip, and the retry from 60.5 C in 0.05 C steps solved every point to 90 C, but KLU noted a singular matrix once on the
   way (seed 18 between 60.85 C and 61.0 C), and the bench refused the whole log. A sweep that
   solves every point but notes a singular matrix is now set aside, and the next retry step starts
   where that sweep began. Seed 18 then went through with 0.1 C steps after 0.01 C steps stopped,
   and seed 22 with 0.01 C steps. Every point used still comes from a log without the note, solved
   by plain Newton and checked for the intended state, and no shunt was added. In a run of all 30
   seeds every seed gave a trip (46.91 C to 69.41 C, 6.44 C sigma), and the other 28 equal those of
   the run on 2999619 to the digits printed. Without mismatch the trip stayed at 57.69 C, 59.50 C and
   56.40 C (tt, slow, fast).

Singular matrix at the unpowered point under KLU
   The transient decks that start unpowered used to solve an operating point with every source
   at 0 V. At that point every transistor is off, and nodes such as the start-up's s1 to s4, inside
   the ready gate's NMOS stack, have no conductance but the off devices' leakage. Newton starts from
   the junctions' initial guesses, the resistor model warns of voltages beyond its vmax (882 lines),
   and in some runs a pivot falls under KLU's threshold, so ngspice notes a singular matrix and
   finds the point by gmin stepping. The outcome is not repeatable: four runs by hand of one copy of
   offset slow seed 5 noted it each time, and an earlier run did not. A 1 Tohm shunt at every node
   (rshunt) did not remove it. In the clean-clone CI run of 78ff286, with the shunt in every such
   deck, calibration and function at slow noted it at a pmos's internal node and start-up tt seed 4
   at s1.

   These decks now start with uic and carry no shunt: start-up, offset, calibration, power and
   function, the supply steps, the core's supply ramps in CI (en tied, en late, en low), and the
   decks run by hand (the 10 ms ramp, ``ready_wait`` and ``circuit_10ms``). The 100 ms ramp keeps
   its operating point and its shunt, because the three attempts recorded on it ran with them. With
   uic no operating point is solved. Every source starts at 0 V, so the state with every node at 0 V
   is the exact first point. Two sources did not start at 0 V and now follow the supply ramp: the
   start-up bench's code-3 pin, which was a DC source at vdd, and the offset input, which started
   4 mV below vref.

   The runs below were made with ``signoff sim`` on 2999619 (before) and on this version (after),
   extracted core, one run of each bench at each corner and seed. The crossings and the core's
   ramp were run after only, and are compared with "Scitrip", section "Results", from the CI run of
   bf353ef, which ran the same decks as 2999619.

   ==============================  ====================  ==========================  =====================================
   bench                           runs                  before                      after
   ==============================  ====================  ==========================  =====================================
   startup                         tt, slow, fast x 10   singular matrix in 5,       no note; settle_us equal within
                                                         gmin stepping in 21         0.0001 us
   offset                          slow, fast x 10       gmin stepping in 10         no note; same trim codes, offsets
                                                                                     within 1.3 uV
   calibration                     tt, slow, fast        singular matrix at slow,    no note; done_ms equal
                                                         gmin stepping in 3
   power                           tt                    gmin stepping               no note; 7.0656 uW to 7.0638 uW
   function                        tt, slow, fast        singular matrix at slow,    no note; no flag error, same codes
                                                         gmin stepping in 3
   supply steps (crossings)        their corners         not run                     no note; same verdicts
   en late, en low (crossings)     tt                    not run                     no note; vref at ready within
                                                                                     0.0003 mV
   en tied (core)                  six corners           not run                     no note; vref at ready 0.005 mV to
                                                                                     0.015 mV higher
   ==============================  ====================  ==========================  =====================================

   No run before or after noted a source with no value, source stepping or a stalled step. The
   changes of power, code-step margin and vref at ready come from the shunt, whose 1 pA or so at
   each node bled the ladder and the supply. With uic and the shunt put back, power at tt gave
   7.0656 uW again (the shunts drew 1.4 nA), the function bench's tap minus vref across the code
   step at tt 16.906 mV and -11.982 mV as before (17.005 mV and -11.877 mV without the shunt), en
   late 0.009367 mV against 0.009364 mV and en tied at tt 1.4943 mV against 1.495 mV. The start-up's
   supply-ramp start moved by up to 0.02 us at fast, and stays below the en start, which sets
   ``settle_us``. The offsets' changes of up to 1.3 uV were not run with the shunt put back.

   The 9 of 30 mismatch seeds of the core's trip that stopped under KLU in the run of d3dbe8a (8 of
   30 in the run of bf6779a) aborted their dc sweep with "matrix is singular" at the fold near the
   trip, which the sweep now retries as a solver stop, as it did the stop by iteration count.

Time points of the start-up and offset benches
   Of the transient benches, the offset bench (20 runs) and the start-up bench (30 runs) take
   the most CPU time in CI, and in both the step cap set most time points. Each of the start-up
   bench's two 200 us runs took about 10,100 time points at its 20 ns cap, and the offset bench
   took 29,200 at its 50 ns cap, 20,400 of them from the cap alone.

   ngspice lowers trtol to 1 by itself in a deck with XSPICE devices (the log says "Reducing trtol
   to 1 for xspice 'A' devices"), so the offset, calibration, power, function and supply-step
   benches already ran at trtol=1. Without its cap the offset bench takes about 11,500 time points.
   The calibration takes about 140 of them in each 10 us clock period, 90 of them within the
   clock's two 10 ns edges, where the interface's buffers switch. After the clock was gated off at
   602 us, the pulse source behind the gate still set a breakpoint at each of its edges, which kept
   4.6 points a microsecond to the end of the run against the 2 of the 0.5 us print step.

   The start-up bench now runs with trtol=1 and a 100 ns cap, and the offset bench with no cap
   below its print step and its clock source stopped by a pulse count. Each seed of each row was
   run at its corners with ``signoff sim`` on the extracted core, before on 2999619 and after on
   this version. CPU times are per seed, on a machine shared with other runs, so they vary by
   about 20%.

   ========  ===================  ====================  ==============  ==============================
   bench     runs                 time points a seed    CPU a seed      figures
   ========  ===================  ====================  ==============  ==============================
   startup   tt, slow, fast x 10  20,200 to 4,700       105 s to 38 s   settle_us within 0.055 us,
                                                                        one kick each
   offset    slow, fast x 10      29,200 to 10,400      262 s to 142 s  same trim codes, offsets
                                                                        within 2.4 uV
   ========  ===================  ====================  ==============  ==============================

   The start-up's en restart at tt puts Q1's largest base-collector voltage in a peak about
   0.4 us wide, which 100 ns steps cut (177 mV against 203 mV for seed 4). The printed
   ``q1_vbc_max_mv`` at tt then comes from the supply start and reads about 5 mV lower. At slow
   it moved by under 0.6 mV.

   The npn model can still stop where the kick turns the pair on. With a 50 ns cap and trtol=1, tt
   seed 7 stopped in the en restart at 22.8 us ('timestep too small' in an npn, after singular
   matrices at a pmos gate node), and stopped at the same instant when run again. The 100 ns cap got
   through every seed, and through 30 seeds of another draw (``--seed 2``). The offset bench without
   its cap got through its 20 seeds and 20 of another draw. The stopped start-up run still printed
   an en start of 1.67 us, measured on the part it had run, so the start-up deck now prints a start
   time only for a run that reached 200 us, and the post step refuses a run without one.

Model
-----

The Verilog-A model (``model/scitrip.va``, compiled by ``make model``) carries the core as its
equations: delta-Vbe of the 8:64 pair with its area and collector-ratio errors and an offset at
nodes A and B, Q1's Vbe, the PTAT current on R0, the flat current and vref with their drift, the
ladder copy with its drift, the tap ratios of the 16 codes, the comparator's residual offset and
the supply current. The ``model`` bench fits it at each corner from three runs of the extracted
core with the comparator and trim DAC: a start-up transient, a transient that steps the code pins
through all 16 codes and reads every tap over the ladder top through the tap tree, and a
Newton-only temperature sweep at code 8 from 0 C to 110 C in 1 C steps. Each part is fitted to what
the parts before it give, so the misfits do not add up. The model is then swept from -20 C to
130 C in 0.25 C steps for every code and for 400 dies drawn with a fixed seed.

Per-device sigmas come from the kit's bipolar mismatch model (10% of area per npn13G2 instance)
and from one fixed-seed run of 200 copies of each device that sets the trip
(``benches/model/units.py``, tt, 27 C, seed 1): 0.47% for the rppd unit, 0.30% for the 4/16 um
PMOS unit at 0.35 uA, 1.18% for the 1/16 um fold NMOS at 0.34 uA and 0.42 mV for the OTA's
input-referred offset. The residual after calibration is drawn evenly over one trim step
(0.39 mV), because the search stops on the highest trim code whose trip lies above the input.

=========================================  ==========  ==========  ==========
figure (model bench, extracted core)       tt          slow        fast
=========================================  ==========  ==========  ==========
smallest step, between codes 13 and 14     4.98 C      5.22 C      4.64 C
largest step, between codes 3 and 4        6.28 C      6.45 C      6.15 C
code-8 trip, model                         57.67 C     59.50 C     56.29 C
code-8 trip, transistors                   57.67 C     59.49 C     56.35 C
ladder-ratio equation, worst code          0.05 C      0.05 C      0.11 C
code-8 trip 3-sigma, 400 drawn dies        24.1 C      24.7 C      23.1 C
CPU time of the bench                      111 s       108 s       95 s
=========================================  ==========  ==========  ==========

Code pins stepped in a DC sweep
   A DC sweep of the code word from the start-up state found no Newton solution a few codes away
   from code 8 (tt, KLU singular matrix at the gate node of the ladder copy), with the code pins
   stepped whole and with every bit ramped along a Gray-code path in 0.05 and 0.01 steps of the
   word. One stop came where the tap passed vref and the comparator decided; the cause of the
   other (between codes 12 and 4) is not found. The codes are now stepped by a transient from the
   DC state, 2 us a code, read at the end of each hold.
   The ratios agree with ``tap_select`` (0.25 C worst at tt).

Temperature sweep stopped at the comparator's decision
   With the comparator on the tap, plain Newton stopped at 57 C (KLU singular matrix in the ladder
   copy), and the retry in 0.05 C steps took 1000 points. The model's runs hold the comparator's
   input at 0.3 V, so it keeps its bias and supply current and never decides, and the tap carries
   a copy of the comparator's input switches and gate instead.

Delta-Vbe and ladder gain that bend at hot
   The voltage across R0 is not Ut ln(8 x) plus a constant: a straight fit missed by 0.20 mV at
   tt, mostly at 0 C and 110 C. Nodes A and B drift apart from -0.13 mV at 0 C to -0.29 mV at
   110 C, and both that offset and the pair's own delta-Vbe gain a term that doubles about every
   10 K, like junction leakage. The ladder copy's gain over delta-Vbe stays within 0.05% up to
   60 C and then rises by 1.5% by 110 C. A straight ladder gain moved the code-0 and code-15 trips
   by about 2 C. The model now carries a leakage term (doubling every 10 K) in delta-Vbe and in the
   ladder gain, and a square term in the ladder gain and vref; the misfits are then 0.04 mV for
   delta-Vbe, 0.02 mV for the ladder top and 0.09 mV for vref at tt. The cause of the hot terms is
   not found; they are what the fit needs, not a device that was identified.

Smallest step near its limit at fast
   The step between codes 13 and 14 reads 4.64 C at fast against the 4.5 C of ``step_min``. Tap
   rounding puts code 13 0.2 C high and code 14 0.1 C low (``tap_select``), and the ladder gain's
   rise at hot shortens every step above about 80 C. Nine fixed-seed transistor runs of the bench
   at tt gave 4.75 C to 5.21 C.

Mismatch record against the transistors
   The model's code-8 sigma at tt is 8.0 C. Drawn one term at a time, the fold NMOS give 6.8 C, the
   PMOS units 3.4 C, the bipolar areas 2.5 C, the OTA 1.1 C, the resistors 0.8 C and the residual
   0.08 C. A fold's ratio error enters delta-Vbe as Ut times the error and also the ladder current
   in full, because the ladder copies Q1's collector while R0 carries Q2's. The same bench run on
   the transistors with 10 fixed seeds at tt (``signoff sim ... model --samples 10``) tripped from
   47.1 C to 67.7 C at code 8 (sigma 6.6 C), with a ladder gain sigma of 1.7% against the model's
   1.8% and a delta-Vbe sigma at 57 C of 1.06 mV against about 1.35 mV worked by hand from the
   same sigmas. Fitted to each seed, the model tracked the transistors' code-8 trip within 0.05 C. Seed 4 stopped the bench because its code-0 trip lay below the 0 C of the
   transistor sweep, where the ladder-ratio equation can't be solved.
