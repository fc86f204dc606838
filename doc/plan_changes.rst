Changes after the second circuit
================================

This is the plan of the core as it stands after the rules of "Changes after the first circuit"
(Scitrip architecture) were carried out and the second circuit's failures were mended. It adds to
that plan and replaces it where the two differ. Each change is described as a rule and as the
circuit that carries it out. Figures are from schematic runs named in the design notes.

Reference
---------

- The bipolar pair is 8 and 64 units of npn13G2 (was 2 and 16), so the kit's 10% area sigma per
  instance gives about half the first pair's delta-Vbe error (1.07 mV at 58 C). Vbe1 falls by about
  36 mV. R3 is 63 rppd units and the ladder 71.25 units, which centres the code-8 trip again.
- Every PMOS that sets the trip (main mirror into nodes A and B, the vref copy, the collector diodes,
  the fold copies and the ladder copy) is one 4/16 um unit.
- Each collector fold is cascoded: a PMOS copy of the collector diode feeds an NMOS diode stack
  (cascode diode 4/16 um above the fold diode 1/16 um), and the output is a 1/16 um device with a
  1/16 um cascode whose gate sits on the cascode diode. The PMOS copy then sees the collector
  diode's drain voltage and the output device its diode's.
- Compensation: 8.2 pF from vdd to the mirror gate pbf, 2.4 pF on node B, 1.4 pF on vref, and on
  node A and on Q2's base node a series resistor of six rppd units (about 120 kohm) to 5.4 pF and
  2.4 pF. Each collector fold is a local loop with a gain near 18 whose second pole sits at the
  PTAT gate, and the resistor puts a zero under that pole.

Start-up and ready
------------------

- Window reference: a current from vdd through 8 rhigh units (about 3.3 Mohm, about 0.25 uA at
  1.2 V) into an NMOS diode nref, switched off by en.
- Low edge: one PTAT unit against half the reference current (about 0.12 uA of PTAT current, at
  most half the same corner's PTAT current).
  High edge: a quarter PTAT unit against twice the reference (about 2 uA of PTAT current).
- Kick: a two-switch pull-down of pbf sinking the reference current, on while en is high, the low
  edge is not met and a flat copy of half a unit is below half the reference. The kick therefore
  ends at about half the final mirror current, so that nodes A and B, which lag the mirror, do not
  overshoot into Q1's saturation. A PMOS holds the switches' middle node at vdd while the kick is
  off.
- Verdict filters: each verdict (low edge met, high edge met) charges or discharges 2 pF with about
  30 nA, about 30 us either way, longer than the loop's recovery from a supply step. The filter
  sources copy a bias diode of the same size. en low presets both filters to their safe states
  (low edge unmet, high edge unmet) and clears the high verdict.
- Bounded reset: the filtered high verdict, with en high, pulls pbf and pbp to vdd. That kills the
  PTAT current at once, the high verdict clears after one filter time, and the loop restarts from
  the dead state through the kick.
- Supply good: 8/17 of vdd (an rhigh divider switched by en) against vref by a PMOS pair with a
  30 nA tail, so it trips near 1.0 V once the loop regulates. It counts only after holding for
  about 30 us (a 2 pF filter), because on a ramp vref lags the supply and the test chattered.
- Headroom term: a PMOS with its gate on vref against half the reference current, true when
  vdd - vref exceeds about 0.45 V. Below about 0.75 V of supply vref follows vdd and passes the
  divider test, so this term is needed as well.
- ready = en and supply good (filtered) and low edge met (filtered) and not high edge met
  (filtered) and headroom. ready falling resets the engine; after done only en low or the supply
  below its good level can make it fall.

Comparator and trim DAC
-----------------------

- The comparator takes its PTAT bias from one copy stage of its own, so that its edges never reach
  Q1's collector (pbp).
- The trim DAC takes its flat current from its own bias: a quarter-unit copy of pbf (2/32 um) into a
  2/32 um NMOS mirror and a local PMOS diode (pflat), and every DAC gate sits on pflat. The
  comparator's own branch copies pbp with the same quarter-unit geometry, so the copies' width error
  cancels in the trim step. Before, the DAC's split gates sat on pbf; their charge moved pbf by 1 mV
  to 2 mV at each comparator edge, the reference loop rang for about 30 us, and near a threshold the
  comparator re-triggered on each ring (a limit cycle, 33 mV peak to peak on the ladder top). The
  2.8 pF of pbf capacitance the loop lost is replaced inside the 8.2 pF above.

Checks that go with these changes
---------------------------------

- One operating point at every supply from 1.0 V to 1.32 V: DC sweeps of vdd up and down, every
  point in the intended state, no hysteresis in vref.
- Supply ramps of 400 us with en rising after the ramp, and with en tied to vdd, at every corner
  and crossing; en held low through a 10 ms ramp and raised 1 ms later.
- Supply steps of 1.08 V to 1.32 V and back in 1 us after done with the clock stopped: done stays
  high and the flag right.
- Every bench that starts from a DC solution checks the intended state (vref and the PTAT current)
  at every point.
