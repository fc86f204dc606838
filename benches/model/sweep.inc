* code 8 swept in temperature from the start-up state, newton only; the deck sets the sweep

vdd vdd 0 {supply}
vptat iprobe_n 0 0.3
vword word 0 0
.include $ROOT/benches/model/circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
dc temp $&sweep_start $&sweep_stop $&sweep_step
let above_mv = (v(tap) - v(vref)) * 1e3
let ptat_ua = i(vptat) * 1e6
* delta-vbe as r0 sees it, the offset between nodes a and b included
let dvbe_mv = (v(xdut.nb) - v(xdut.nbq)) * 1e3
let vbe_mv = v(xdut.na) * 1e3
let top_mv = v(xdut.t0) * 1e3
let supply_ua = (-i(vdd) - i(vptat)) * 1e6
set wr_singlescale
set wr_vecnames
wrdata sweep.txt above_mv v(vref) ptat_ua dvbe_mv vbe_mv top_mv supply_ua v(vdd)
.endc
