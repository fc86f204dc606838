* every source starts at zero and uic starts from the unpowered state itself, so the run has no
* operating point to solve, where the matrix is singular at the ladder's nodes
vdd vdd 0 pwl(0 0 1u {supply})
vptat iprobe_n 0 pwl(0 0 1u 0.3)
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
* up to 500 iterations a time point, as in the whole-circuit decks
* the step is capped at 20 ns because the npn model stalls with 1 us or 100 ns steps where the kick
* turns q1 on (tt at 17 us, slow at 34 us)
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
option method=gear reltol=1e-4 itl4=500 rshunt=1e12
save v(vref)
tran 1u 300u 0 20n uic
let last = length(time) - 1
let startup_vref_v = v(vref)[last]
echo "startup_vref_v = $&startup_vref_v"
wrnodev state.ic
.endc
