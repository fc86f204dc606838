scitrip core, 400 us supply ramp, en raised at 500 us

.param tramp=400u ten=500u
.include $ROOT/benches/ramp.inc

.control
set num_threads=1
option method=gear reltol=1e-4 itl4=500
save vdd vref ready
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 1u 700u 0 20n uic
wrdata ramp.dat v(vdd) v(vref) v(ready)
.endc
.end
