* a source with a dc value starts the transient from the dc solution, so the ramps have none
vdd vdd 0 pwl(0 0 1u {supply})
vptat iprobe_n 0 pwl(0 0 1u 0.3)
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
* up to 500 iterations a time point, as in the whole-circuit decks
option method=gear reltol=1e-4 itl4=500
save v(vref)
tran 1u 300u
let last = length(time) - 1
let startup_vref_v = v(vref)[last]
echo "startup_vref_v = $&startup_vref_v"
wrnodev state.ic
.endc
