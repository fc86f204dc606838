vdd vdd 0 {supply}
vptat iprobe_n 0 0.3
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4

* newton only, from the start-up state, as in loop_ac.inc
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
op
let ptat_ua = i(vptat) * 1e6
let vref_v = v(vref)
let ab_mv = (v(xdut.na) - v(xdut.nb)) * 1e3
echo "vref_v = $&vref_v"
echo "ptat_ua = $&ptat_ua"
echo "ab_mv = $&ab_mv"
wrnodev op.ic

* every probe source is zero but the one driven, so the other loops stay closed
* the fold probes sit inside the reference, where fold_loop.py placed them
* every run also reads pbf, and the run that drives the main probe reads both folds, so that
* fold_loop.py can form each fold with the mirror gate held as well as with the main loop closed
* fold 1, xmo1c drain into na
alter @v.xdut.xref.vfold1[acmag]=1
ac dec 20 1 1g
let probe_out = v(xdut.xref.fold1)
let probe_in = v(xdut.na)
let gate_out = v(pbf)
alter @v.xdut.xref.vfold1[acmag]=0
alter @i.xdut.xref.ifold1[acmag]=1
ac dec 20 1 1g
let probe_current = i(v.xdut.xref.vfold1)
let gate_current = v(pbf)
alter @i.xdut.xref.ifold1[acmag]=0

* fold 2, xmo2c drain into nbq
alter @v.xdut.xref.vfold2[acmag]=1
ac dec 20 1 1g
let probe_out = v(xdut.xref.fold2)
let probe_in = v(xdut.nbq)
let gate_out = v(pbf)
alter @v.xdut.xref.vfold2[acmag]=0
alter @i.xdut.xref.ifold2[acmag]=1
ac dec 20 1 1g
let probe_current = i(v.xdut.xref.vfold2)
let gate_current = v(pbf)
alter @i.xdut.xref.ifold2[acmag]=0

* main loop, ota output into the mirror gates, as in loop_ac.inc
alter @vprobe[acmag]=1
ac dec 20 1 1g
let probe_out = v(vgo)
let probe_in = v(pbf)
let main_gate = v(pbf)
let fold1_out = v(xdut.xref.fold1)
let fold1_in = v(xdut.na)
let fold1_current = i(v.xdut.xref.vfold1)
let fold2_out = v(xdut.xref.fold2)
let fold2_in = v(xdut.nbq)
let fold2_current = i(v.xdut.xref.vfold2)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 1g
let probe_current = i(vprobe)
alter @iprobe[acmag]=0

set wr_singlescale
set wr_vecnames
wrdata fold1.txt ac1.probe_out ac1.probe_in ac2.probe_current ac1.gate_out ac2.gate_current ac5.main_gate ac5.fold1_out ac5.fold1_in ac5.fold1_current
wrdata fold2.txt ac3.probe_out ac3.probe_in ac4.probe_current ac3.gate_out ac4.gate_current ac5.main_gate ac5.fold2_out ac5.fold2_in ac5.fold2_current
wrdata main.txt ac5.probe_out ac5.probe_in ac6.probe_current
.endc
