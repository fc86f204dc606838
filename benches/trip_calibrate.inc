* trip bench, first run: calibration at the corner, code 8 on the pins

.include $ROOT/benches/ramp_code8.inc
vclk clk_pin 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
rclk clk_pin clk 1k

.include $ROOT/analog/scitrip.sp
xdut en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd 0 scitrip
cflag flag 0 50f
cdone done 0 50f
.include $ROOT/benches/engine.inc

.control
set num_threads=1
* up to 500 iterations a time point: with the default the npn model stalls at some comparator edges
* 1 tohm at every node, because at the unpowered first point the nodes inside off stacks have no other pivot
option method=gear reltol=1e-4 itl4=500 rshunt=1e12
save v(vdd) v(done) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
* uic starts from the unpowered state, where every source is zero, with no operating point to solve.
* the run ends halfway through a low clock phase, so the captured state has no edge in flight
tran 0.5u 622.5u uic
let half = v(vdd)[length(time)-1] / 2
meas tran done_at when v(done)=$&half rise=1
let last = length(time) - 1
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + weight * (v(xdut.trim$bit)[last] gt half)
  let weight = 2 * weight
end
let done_ms = done_at * 1e3
echo "done_ms = $&done_ms"
echo "trim_code = $&trim_code"
* final state, the starting point of the handover to the sweep
wrnodev state.ic
.endc
