scitrip core, 400 us supply ramp, en raised at 500 us

.param tramp=400u ten=500u
.include $ROOT/benches/ramp.inc

.control
set num_threads=1
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
option method=gear reltol=1e-4 itl4=500 rshunt=1e12
save vdd vref ready
tran 1u 700u 0 20n
wrdata ramp.dat v(vdd) v(vref) v(ready)
.endc
.end
