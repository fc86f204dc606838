* core as in use, swept in temperature from its start-up state; the deck sets the sweep

vdd vdd 0 {supply}
vptat iprobe_n 0 0.3
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4
* newton only from the start-up state, so a point that does not converge fails
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
dc temp $&sweep_start $&sweep_stop $&sweep_step
let above_mv = (v(tap) - v(vref)) * 1e3
let ptat_ua = i(vptat) * 1e6
let ab_mv = (v(xdut.na) - v(xdut.nb)) * 1e3
set wr_singlescale
set wr_vecnames
wrdata sweep.txt above_mv v(vref) ptat_ua ab_mv v(vdd)
.endc
