scitrip calibration time from a 1 us supply ramp, en tied high

.include benches/ramp_code8.inc
vclk clk_pin 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
rclk clk_pin clk 1k

.include analog/scitrip.sp
xdut en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd 0 scitrip
cflag flag 0 50f
cdone done 0 50f
.include benches/engine.inc

.control
set num_threads=1
* up to 500 iterations a time point: with the default the npn model stalls at some comparator edges
option method=gear reltol=1e-4 itl4=500
save v(vdd) v(done) v(xdut.ready) v(rst_n)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 0.5u 900u uic
let half = v(vdd)[length(time)-1] / 2
* 0.5 mV short of 1.08 v, so that the slow corner's ramp end still crosses
meas tran supply_at when v(vdd)=1.0795 rise=1
meas tran ready_at when v(xdut.ready)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
let ready_us = (ready_at - supply_at) * 1e6
let done_ms = (done_at - supply_at) * 1e3
echo "ready_us = $&ready_us"
echo "done_ms = $&done_ms"
.endc
.end
