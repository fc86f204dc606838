* core started from the unpowered state with its loop closed; fold_ring.py puts the current pulses
* into node a inside the core
vdd vdd 0 pwl(0 0 1u {supply})
vptat iprobe_n 0 pwl(0 0 1u 0.3)
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
* the start-up's own options and 20 ns step cap, which also resolves the 200 ns pulses
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
option method=gear reltol=1e-4 itl4=500 rshunt=1e12
save v(xdut.na) v(pbp) v(vref) i(vptat)
tran 1u $&ring_stop 0 20n uic
let ptat_ua = i(vptat) * 1e6
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(xdut.na) v(pbp) v(vref) ptat_ua
.endc
