scitrip core, 10 ms supply ramp with en tied to vdd

.param tramp=10m ten=1p
.include $ROOT/benches/ramp.inc

.control
set num_threads=1
* trtol=1 because with the default of 7 the step control runs into the kick's fast edge at the
* full step, and the npn model then stops with 'timestep too small' (q1 at tt, vdd near 0.52 V)
option method=gear reltol=1e-4 itl4=500 trtol=1
save vdd vref ready
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 1u 11m 0 100n uic
wrdata ramp.dat v(vdd) v(vref) v(ready)
.endc
.end
