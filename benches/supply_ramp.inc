* core from its start-up state at the first supply of a sweep, ramped to the sweep's far end and held
* there; the deck gives supply, supply_end and the start-up state as .ic lines

vdd vdd 0 pwl(0 {supply} 20u {supply} 320u {supply_end} 400u {supply_end})
vptat iprobe_n 0 0.3
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
* about 1 mV/us, then 80 us held at the far end so that the newton sweep starts near its point
option method=gear reltol=1e-4 itl4=500
save v(vref)
tran 0.5u 400u 0 100n uic
let last = length(time) - 1
let ramped_vref_v = v(vref)[last]
echo "ramped_vref_v = $&ramped_vref_v"
wrnodev state.ic
.endc
