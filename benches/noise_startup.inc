* noise bench, start-up: the circuit started from the unpowered state, at the corner's temperature
* and again just before the trip
vdd vdd 0 pwl(0 0 1u {supply})
.include $ROOT/benches/noise_circuit.inc

.control
set num_threads=1
* the loop bench's start-up options and step cap, which get the npn model past q1's turn-on
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
option method=gear reltol=1e-4 itl4=500 rshunt=1e12
option temp=$&startup_temp
save v(vref)
tran 1u 300u 0 20n uic
let last = length(time) - 1
let startup_vref_v = v(vref)[last]
echo "startup_vref_v = $&startup_vref_v"
wrnodev state.ic
.endc
