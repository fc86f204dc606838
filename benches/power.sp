scitrip supply power after calibration with the clock stopped, code 8

.include benches/ramp_code8.inc
* clock for calibration, stopped low after 600 us
vclk clk_free 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v = v(clk_free) * (time < 602u)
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
save v(vdd) v(done) i(vdd) v(flag)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 0.5u 800u uic
let half = v(vdd)[length(time)-1] / 2
meas tran done_at when v(done)=$&half rise=1
meas tran supply_avg avg i(vdd) from=700u to=800u
meas tran flag_level find v(flag) at=800u
let power_uw = -supply_avg * v(vdd)[length(time)-1] * 1e6
let supply_current_ua = -supply_avg * 1e6
echo "supply_current_ua = $&supply_current_ua"
echo "power_uw = $&power_uw"
.endc
.end
