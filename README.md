# Scitrip

Scitrip is a programmable over-temperature detector for IHP SG13G2. It raises `flag` while the die
is hotter than one of 16 thresholds, 10 C to 100 C in 6 C steps, selected by a 4-bit code. A PTAT
voltage on a tapped rppd ladder is compared with a 0.5 V reference from the same delta-Vbe loop, so
every threshold is set by resistor ratios and absolute temperature. The comparator's offset is
trimmed at power-up by a 6-bit current DAC under a successive-approximation engine written in
SystemVerilog. It runs from 1.08 V to 1.32 V over 0 C to 110 C with a 100 kHz clock.

```
             +---------------------------- core ----------------------------------+
 en -------->| startup: window on the PTAT copy, kick, bounded reset -------> ready  |
             | reference: OTA (B, A -> vgo = pbf) -> PMOS mirrors -> A, B, vref      |
             |   Q1 (8 units) at A, R0 + Q2 (64 units) below B, collector folds     |
             |   Q1 collector diode (pbp) -> PMOS copy -> ladder top                |
             | ladder: R0, R1a, R1b, R3 and 16 taps, one rppd unit                  |
 code[3:0] ->| tap tree: four levels of transmission gates ---------------------+--> tap
             +----------------------------------------------------------------------+
 tap, vref --> cal switch --> comparator (PMOS pair, PTAT tail) + trim DAC --> comp
 clk --> interface --> cal engine (d_cosim) <-- comp ; rst_n = en and ready
 cal engine --> interface --> trim[5:0], cal, done ;  flag = comp and done
```

## Results

Every figure below was printed by the `signoff run` of its configuration (scitrip, crossings, core)
inside `make test` in the clean-clone CI run (`.ci/run`) of commit bf353ef, and the table was
written from those runs by `make results-doc`. The last column says whether a figure comes from the schematic or from an
extracted layout. The whole core is drawn (`doc/layout_core.png`), and the detector's and the
core's configurations simulate its extraction (`make extracted`, Magic's netlist without the shorted
npn dummies); the comparator, trim DAC and interface are schematics, joined to the core by
estimated wire loads. signoff's own report calls these netlists "schematic" or "configured"; both
mean the configuration's netlists, with the extracted core. The crossings' configuration runs the core's schematic. Nothing here comes
from a model yet. A range is the least and greatest figure over the
mismatch seeds. A limit marked stretch gates nothing.

<!-- results: written by doc/results.py from build/signoff/*/spec/values.csv -->
| row | limit | tt | slow | fast | unit | from |
|---|---|---|---|---|---|---|
| scitrip: power | <= 12 | 7.066 |  |  | uW | extracted core, other blocks schematic |
| scitrip: trip8 | >= 53, <= 63 | 57.88 | 59.78 | 56.39 | C | extracted core, other blocks schematic |
| scitrip: offset | <= 1 |  | 0.0051 to 0.4698 | 0.0023 to 0.2993 | mV | extracted core, other blocks schematic |
| scitrip: calibration | <= 1 | 0.4641 | 0.514 | 0.4242 | ms | extracted core, other blocks schematic |
| scitrip: phase_margin | >= 45 | 65.26 | 64 | 69.71 | deg | extracted core, other blocks schematic |
| scitrip: function_typical | <= 0 | 0 |  |  | codes | extracted core, other blocks schematic |
| scitrip: function | <= 0 | 0 | 0 | 0 | codes | extracted core, other blocks schematic |
| scitrip: startup | <= 100 | 57.37 to 59.91 | 83.58 to 89.85 | 40.33 to 42.74 | us | configured |
| scitrip: power_low | <= 6, stretch | 7.066 |  |  | uW | extracted core, other blocks schematic |
| scitrip: residual_at_trip | <= 1 | 0.1324 | 0.2491 | 0.1557 | mV | extracted core, other blocks schematic |
| scitrip: core_trip8 | >= 54, <= 62 | 57.69 | 59.5 | 56.4 | C | extracted core, other blocks schematic |
| scitrip: fold_phase_margin | >= 45 | 60.84 | 64 | 51.78 | deg | extracted core, other blocks schematic |
| scitrip: fold_gain_margin | >= 10 | 10.93 | 10.66 | 11.7 | dB | extracted core, other blocks schematic |
| scitrip: fold_ring_overshoot | <= 23 | 8.866 | 8.04 | 11.51 | % | extracted core, other blocks schematic |
| scitrip: fold_ring_swings | <= 2 | 1 | 1 | 2 | swings | extracted core, other blocks schematic |
| scitrip: trim_reach_up | >= 12 | 12.07 | 12.33 | 12.3 | mV | extracted core, other blocks schematic |
| scitrip: trim_reach_down | >= 12 | 12.17 | 12.2 | 12.43 | mV | extracted core, other blocks schematic |
| scitrip: trim_step | <= 0.4 | 0.3848 | 0.3893 | 0.3925 | mV | extracted core, other blocks schematic |
| scitrip: trim_dnl_mid | <= 0.5 | 0.001844 | 0.001873 | 0.07089 | steps | extracted core, other blocks schematic |
| scitrip: comparator_idle_current | <= 0.78 | 0.7881 |  |  | uA | extracted core, other blocks schematic |
| scitrip: comparator_decision | <= 10 | 8.401 | 7.898 | 6.636 | us | extracted core, other blocks schematic |
| scitrip: startup_kicks | <= 1 | 1 | 1 | 1 | kicks | configured |

| row | limit | tt | slow | fast | fast_low | res_high_hbt_low | res_low_hbt_high | unit | from |
|---|---|---|---|---|---|---|---|---|---|
| crossings: supply_step_done | <= 0 | 0 | 0 | 0 |  |  |  | drops | schematic |
| crossings: supply_step_flag | <= 0 | 0 | 0 | 0 |  |  |  | errors | schematic |
| crossings: supply_step_near_flag | <= 0 | 0 |  |  |  |  |  | errors | schematic |
| crossings: saturation_margin | >= 20 | 71.78 | 78.51 | -118.3 | -118.1 | 71.32 | 71.94 | mV | schematic |
| crossings: en_late_ready_rises | <= 1 | 1 |  |  |  |  |  | rises | schematic |
| crossings: en_late_vref_at_ready | <= 5 | 0.009364 |  |  |  |  |  | mV | schematic |
| crossings: core_trip8_crossed | >= 54, <= 62 |  |  |  | 56.46 | 54.61 | 61.72 | C | schematic |
| crossings: en_low_ready_rises | <= 1 | 1 |  |  |  |  |  | rises | schematic |
| crossings: en_low_vref_at_ready | <= 5 | 0.009214 |  |  |  |  |  | mV | schematic |

| row | limit | tt | slow | fast | fast_low | res_high_hbt_low | res_low_hbt_high | unit | from |
|---|---|---|---|---|---|---|---|---|---|
| core: tap_select | <= 0.5 | 0.2477 | 0.239 | 0.3166 | 0.3133 | 0.2447 | 0.2513 | C | layout |
| core: en_tied_ready_rises | <= 1 | 1 | 1 | 1 | 1 | 1 | 1 | rises | layout |
| core: en_tied_vref_at_ready | <= 5 | 1.495 | 0.04125 | 1.862 | 0.8213 | 1.542 | 1.462 | mV | layout |
| core: en_tied_ready_supply | >= 1 | 1.144 | 1.08 | 1.11 | 1.08 | 1.158 | 1.131 | V | layout |
<!-- end of results -->

The supply-step rows (1.08 V to 1.32 V and back in 1 us after calibration, clock stopped; code 8 at
tt, slow and fast, code 4 at tt, where the die sits 31 C under the code-8 threshold and 7 C under
the code-4 threshold) come from the core's schematic. On the extracted core the code-4 case fails:
the step raises flag falsely for a few microseconds, and a die nearer its threshold sees a longer
false flag.

Rows not yet met or not yet built are listed, with their reasons, in `signoff/pending`.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| en | in | high to run; low powers the analog down and holds the engine in reset. Keep en low until vdd has reached 1.08 V: with en tied high, done can rise before vdd reaches 1.08 V |
| clk | in | 100 kHz, needed from ready until done; may stop after done |
| code[3:0] | in | threshold select, T = 10 C + 6 C x code; changes need no clock and no new calibration |
| flag | out | high while the die is above the selected threshold, low until done |
| done | out | calibration finished, flag valid |

## Operation

The reference is a Banba cell. The OTA holds node A (Q1 with R1a) and node B (R0 and Q2 with R1b)
at one voltage, so each bipolar carries (kT/q) ln 8 / R0. Q1 and Q2 are fed from PMOS collector
diodes, and cascoded NMOS mirrors return each collector current to its own node. The PTAT current
is copied from the Q1 collector diode (pbp) into the ladder and into the comparator's own bias
branch, and one copy of the flat branch current (pbf) feeds the trim DAC's own bias, so that no
switching edge reaches the reference's gates. Tap n sits at 283.15 / (283.15 + 6 n) of the ladder,
so it crosses vref at 10 C + 6 C x n.

The main loop's dominant pole is 12 pF at the mirror gate. Each collector fold is a local loop with
a gain near 18 whose second pole is the PTAT gate, so the capacitors on node A and on Q2's base node
sit behind six rppd units, which put a zero under that pole. The ``loop`` bench reads the main loop
as the specification's row asks, and the ``fold_loop`` bench opens each fold in its own copy of the
netlist and reads phase and gain margins of all three loops. The ``fold_ring`` bench starts the
core with uic and, once it has settled, puts 20 nA for 200 ns into node A, once each way, and reads
how far node A swings back past its level and how often it leaves a band of 10% of its peak.

At power-up the start-up compares a copy of the PTAT current with a window whose edges come from
its own reference, a current from vdd through rhigh. Below the low edge it kicks the mirror gate,
until half a flat unit beats half that reference; above the high edge it pulls the mirror gates to
vdd for one filter time, and the loop restarts from dead. Both verdicts are filtered for about
30 us, longer than the loop's recovery from a supply step. ready rises once the PTAT copy is inside
the window, 8/17 of vdd has stood above vref for about 30 us and vdd - vref exceeds a PMOS
threshold. On a 400 us ramp with en tied high that is at 1.08 V to 1.12 V over the corners of
``signoff/crossings.toml`` (row ``en_tied_ready_supply``). The engine
then waits 16 cycles, shorts the comparator's input to vref, runs the 6-bit search at 3 cycles per
bit (one retry at code 0 or 63), releases the input and raises done, 39 cycles after ready. After
done a comp-switched current lowers the falling threshold by about 1 mV.

## Files

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block: ota, reference, startup, ladder (written by sizing/ladder.py), tap_tree, core, comparator, trim_dac, interface, scitrip |
| model/ | scitrip.va, the Verilog-A model that the ``model`` bench fits from its own block runs at each corner and sweeps over the 16 codes and a fixed-seed mismatch draw (`make model` compiles it with OpenVAF) |
| rtl/ | cal_engine.sv and its d_cosim wrapper |
| flow/ | the engine's configuration and constraints for the kit's stock OpenROAD flow (slow and fast corners, 5% derate), run by the ``flow`` bench |
| benches/ | ngspice decks and the command benches' scripts; benches/logic/ holds the engine's self-checking Verilator bench and its Icarus reset test, run by the ``logic`` bench (state.py holds the start-up-then-Newton machinery they share); benches/block/ holds block-level benches whose biases come from kit diodes fed by current sources; the comparator's dc and step benches start from a supply ramp and judge the trim and decision rows, and the tap tree, noise and offset decks judge no row |
| sizing/ | gm/ID sweep deck and sizing scripts, the ladder generator |
| signoff/ | scitrip.toml (the specification's rows and the project's own), crossings.toml (supply ramps, supply steps and operating points at the corners and crossings), core.toml (the drawn blocks of the core), the locked limits and the pending list; slow/ramps.toml holds the benches run by hand outside CI (`make slow-ramps`) |
| tests/ | unit tests of the measurement and sizing code; tests/cases/ holds the project's own test inputs |
| layout/ | the layout scripts of the resistor array, the tap tree, the reference with its OTA and the start-up (`make layout`, `make layout-png`) |
| doc/ | design review table, design notes, the changes to the plan after the second circuit, the operating-point tables (written by doc/operating_points.py), the README's results table (written by doc/results.py) and layout pictures |

## Use

The tools are those of the machine: ngspice 45 with OSDI, OpenVAF, Verilator, Icarus Verilog, Python 3 with
NumPy, KLayout, Magic and Netgen, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and Yosys,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which must be on the
PATH. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

Whole circuit at the typical corner, calibration and then the flag of every code (about 5
minutes of CPU):

    make main

Unit tests and the whole sign-off on every configuration, then the pending list:

    make test

The slow supply ramps of the core (10 ms and 100 ms, en tied high) at tt, slow and fast, the
whole circuit on a 10 ms ramp with two mismatch seeds at slow, and the reference against the
engine's wait at fast take hours of CPU, so they are run by hand and not in CI. Their figures are
in the design notes:

    make slow-ramps

The whole circuit's input-referred noise at the code-8 trip, an estimate from .noise on the
schematic core at tt, slow and fast (it bounds no row, and at fast it has no operating point), is
also run by hand:

    make noise-estimate

`make tables` builds the gm/ID tables for `python3 sizing/size_blocks.py`, and `make ladder`
rewrites analog/ladder.sp from the unit counts in sizing/ladder.py.
