vdd vdd 0 {supply}
vptat iprobe_n 0 0.3
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4
* newton only, from the start-up state: optran's first argument keeps the newton iteration,
* its zero step deselects the transient op, so a point that does not converge fails
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
op
let ptat_ua = i(vptat) * 1e6
let vref_v = v(vref)
let ab_mv = (v(xdut.na) - v(xdut.nb)) * 1e3
echo "vref_v = $&vref_v"
echo "ptat_ua = $&ptat_ua"
echo "ab_mv = $&ab_mv"

* tian's method: a series voltage probe and a shunt current probe at one break, two ac runs
* the raw readings go to loop.py, which forms the loop gain
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 10 100meg
let probe_out = v(vgo)
let probe_in = v(pbf)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 100meg
let probe_current = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata loop.txt ac1.probe_out ac1.probe_in probe_current
.endc
