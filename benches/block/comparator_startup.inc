* every source ramps from zero in 1 us and uic starts from the unpowered state itself, because at
* ss and 0 C newton from all nodes at zero diverges and the transient op that ngspice then falls
* back to ends with nodes unsettled
vsupply vdd 0 pwl(0 0 1u {vdd})
iptat pbp 0 pwl(0 0 1u {iptat})
iflat pbf 0 pwl(0 0 1u {iflat})
vrefsource vrefs 0 pwl(0 0 1u 0.5)
vtap taps 0 pwl(0 0 1u {tap_start})
.include $ROOT/benches/block/comparator_circuit.inc

.control
set num_threads=1
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
option method=gear reltol=1e-4 itl4=500 rshunt=1e12
save v(comp) v(o1p) v(o1m) v(vdd)
tran 0.1u 100u 0 $&step_cap uic
let last = length(time) - 1
let startup_comp_v = v(comp)[last]
echo "startup_comp_v = $&startup_comp_v"
wrnodev state.ic
.endc
