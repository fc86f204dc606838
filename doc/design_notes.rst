Design notes
============

Failures met while building the first whole circuit, each with its cause and the fix. Every figure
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
   every PTAT copy turns fully on. Not fixed yet; listed in ``signoff/pending``.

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
   16-cycle wait covers that ramp; slower ramps are listed in ``signoff/pending``.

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
   1,400 us run. Not fixed yet; listed in ``signoff/pending``.

Offset at 110 C
   At fast, calibrated samples trip 1.2 to 4.0 mV below vref, while slow samples stay under
   0.4 mV. During calibration the input is shorted to vref, whose own leakage shift reaches both
   inputs; in use the input's gate and junction leakage flows through the 0.8 Mohm source alone.
   Not fixed yet; listed with the offset row.

ngspice stalls at the comparator edge
   8 of 20 offset runs and 2 of 10 start-up runs stopped with 'timestep too small', named at an
   npn13G2, while the circuit moved smoothly (comp at 30 mV and rising). Self-heating on or off,
   tighter current and charge tolerances, a 100 Gohm shunt and a shorter step did not help. A
   filter on the comparator's PTAT bias (a PMOS resistor and 1.3 pF) cleared the typical run but
   not all seeds. A 20 fF wire load on comp and 500 iterations a time point cleared the failing
   seed that was traced, but 4 of 20 offset runs and 3 of 10 start-up runs still stall. Open.

Trim range against step
   A step of at most 0.4 mV and a range of at least +/-12 mV leave a window narrower than the bias
   spread with 6 bits. Range was kept (+/-15 mV); the step is 0.48 mV at tt and 0.50 mV at fast.

Tap tree
--------

Leakage at fast and 110 C
   Switches of 0.3/0.13 um moved the selected tap by 672 uV at 110 C through drain-to-well leakage
   and gate tunnelling. Minimum switches bring it to 144 uV, about 0.1 C at code 8, still above the
   tree's own 50 uV target.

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
