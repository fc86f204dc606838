scitrip core, en held low through a 10 ms supply ramp and raised 1 ms after it

.param tramp=10m ten=11m
.include $ROOT/benches/ramp.inc

.control
set num_threads=1
option method=gear reltol=1e-4 itl4=500
save vdd vref ready
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
* the core is off until en rises, so a 100 ns cap costs little; the kick that follows needs it
tran 1u 11.3m 0 100n uic
wrdata ramp.dat v(vdd) v(vref) v(ready)
.endc
.end
