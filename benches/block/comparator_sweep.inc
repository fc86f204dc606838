vsupply vdd 0 {vdd}
iptat pbp 0 {iptat}
iflat pbf 0 {iflat}
vrefsource vrefs 0 0.5
* the tap leaves the start state along path: up by walk to path 1, then up by span to path 2
vpath path 0 0
btap taps 0 v={tap_start} + {walk}*min(max(v(path), 0), 1) + {span}*min(max(v(path) - 1, 0), 1)
.include $ROOT/benches/block/comparator_circuit.inc

.control
set num_threads=1
* 100 gohm at every node gives the nodes inside off stacks a pivot; it draws a few pA from o1p
* and o1m alike
option reltol=1e-4 method=gear rshunt=1e11
* newton only, from the start-up state: optran's first argument keeps the newton iteration,
* its zero step deselects the transient op, so a point that does not converge fails
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
dc vpath $&path_start $&path_stop $&path_step
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(taps) v(comp) v(o1p) v(o1m) v(xcmp.pbc) v(pbp) v(xdac.pflat) v(pbf) i(vcmpmeter) i(vdacmeter)
.endc
