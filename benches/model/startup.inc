* start-up of the core from the unpowered state, code 8, final state written for the dc runs
* 150 us covers the slowest start of the startup row (90 us at slow); the dc runs that follow
* solve the exact state from this one
* every source starts at zero and uic starts from the unpowered state itself, so the run has no
* operating point to solve

vdd vdd 0 pwl(0 0 1u {supply})
vptat iprobe_n 0 pwl(0 0 1u 0.3)
vword word 0 0
.include $ROOT/benches/model/circuit.inc

.control
set num_threads=1
* the step cap of the core's other start-up decks, where the npn model stalls on longer steps
option method=gear reltol=1e-4 itl4=500
save v(vref)
tran 1u 150u 0 20n uic
let last = length(time) - 1
let startup_vref_v = v(vref)[last]
echo "startup_vref_v = $&startup_vref_v"
wrnodev state.ic
.endc
