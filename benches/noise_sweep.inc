* noise bench, temperature sweeps: newton only from the state that the deck gives as nodesets, and
* the last point's state written for the next run
vdd vdd 0 {supply}
.include $ROOT/benches/noise_circuit.inc

.control
set num_threads=1
* the trip sweep's 1 tohm shunt gets plain newton through the comparator's transition, and up to
* 500 iterations a point let it follow 2 mc steps there, where the default 50 stop it (at 59.28 c at slow)
option method=gear reltol=1e-4 rshunt=1e12 itl2=500
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
dc temp $&sweep_start $&sweep_stop $&sweep_step
let above_mv = (v(tap) - v(vref)) * 1e3
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(comp) v(vref) above_mv v(xcore.t0) v(vdd) v(o1p) v(o1m)
wrnodev swept.ic
.endc
