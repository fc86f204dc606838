scitrip core, 100 ms supply ramp with en tied to vdd

.param tramp=100m ten=1p
.include $ROOT/benches/ramp.inc

.control
set num_threads=1
* trtol=1 because with the default of 7 the step control runs into the kick's fast edge at the
* full step, and the npn model then stops with 'timestep too small' (q1 at tt, vdd near 0.52 V)
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
* abstol and chgtol as in the function bench, because q1 carries under 1 pa where the kick cycles near 0.4 v
option method=gear reltol=1e-4 itl4=500 trtol=1 rshunt=1e12 abstol=1e-13 chgtol=1e-16
save vdd vref ready
tran 1u 101m 0 1u
wrdata ramp.dat v(vdd) v(vref) v(ready)
.endc
.end
