* supply steps after calibration with the clock stopped; the deck sets the code pins

* 1.08 V from a 1 us ramp, up to 1.32 V in 1 us at 700 us and back in 1 us at 800 us
vdd vdd 0 pwl(0 0 1u 1.08 700u 1.08 701u 1.32 800u 1.32 801u 1.08)
ven en_pin 0 pwl(0 0 1u 1.08 700u 1.08 701u 1.32 800u 1.32 801u 1.08)
ren en_pin en 1k

* clock for calibration, stopped low after 600 us
vclk clk_free 0 pulse(0 1.08 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v = v(clk_free) * (time < 602u)
rclk clk_pin clk 1k

.include $ROOT/analog/scitrip.sp
xdut en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd 0 scitrip
cflag flag 0 50f
cdone done 0 50f
.include $ROOT/benches/engine.inc

.control
set num_threads=1
* abstol and chgtol as in the function bench, for the npn model at small currents
option method=gear reltol=1e-4 itl4=500 abstol=1e-13 chgtol=1e-16
save v(vdd) v(done) v(flag) v(xdut.vref)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 0.5u 900u uic
* logic levels are judged against half the lowest supply, 0.54 V
meas tran done_at when v(done)=0.54 rise=1
meas tran done_lowest min v(done) from=650u to=900u
meas tran flag_lowest min v(flag) from=650u to=900u
meas tran flag_highest max v(flag) from=650u to=900u
meas tran vref_before find v(xdut.vref) at=695u
meas tran vref_lowest min v(xdut.vref) from=650u to=900u
meas tran vref_highest max v(xdut.vref) from=650u to=900u
* the flag's value itself is the function bench's; here it must not move
let done_drops = done_lowest lt 0.54
let flag_errors = (flag_lowest lt 0.54) * (flag_highest gt 0.54)
let vref_swing_mv = (vref_highest - vref_lowest) * 1e3
echo "done_drops = $&done_drops"
echo "step_flag_errors = $&flag_errors"
echo "step_vref_swing_mv = $&vref_swing_mv"
.endc
