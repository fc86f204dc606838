* trip bench, second and third runs: the trim code held, temperature swept from the calibration's own
* the engine is replaced by its held outputs, which the interface buffers as in use;
* done is held low, which leaves the rising trip where it is and keeps the hysteresis loop
* out of the dc solution, so the comparator output is read in place of flag

vdd vdd 0 {vdd}
ven en_pin 0 {vdd}
ren en_pin en 1k
vclk clk_pin 0 0
rclk clk_pin clk 1k
vc3 c3_pin 0 {vdd}
rc3 c3_pin code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
vt0 d_trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vt1 d_trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 d_trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 d_trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4 d_trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vt5 d_trim5 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vcal d_cal 0 0
vdone d_done 0 0

.include $ROOT/analog/scitrip.sp
xdut en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd 0 scitrip
cflag flag 0 50f
cdone done 0 50f

.control
set num_threads=1
* a 1 tohm shunt on every node lets plain newton through the comparator's transition at tt, where
* steps of 0.25, 0.05 and 0.01 c all stopped at 57.57 c; it bleeds about 0.1 na from the ladder's
* 0.35 ua, about 0.08 c of trip (1e11 ohm moved it 0.75 c)
option method=gear reltol=1e-4 rshunt=1e12
* newton only, from the calibration's final state: optran's first argument keeps the newton
* iteration, its zero step deselects the transient op, so a point that does not converge fails
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
set wr_singlescale
set wr_vecnames
if handover
* the calibration ends with done high. Newton does not reach done low from there in one
* solution, because the nand stacks behind done go from driven to leakage-held, so done is
* stepped down from vdd first and the last point is the sweep's starting state
  dc vdone $&done_start $&done_stop $&done_step
  wrdata sweep.txt v(done) v(xdut.comp) v(xdut.vref) v(xdut.xcore.t0) v(vdd)
  wrnodev handover.ic
else
  dc temp $&sweep_start $&sweep_stop $&sweep_step
* the ladder top carries the ptat copy, so it shows the state at every point of the sweep
  wrdata sweep.txt v(xdut.comp) v(xdut.vref) v(xdut.tap) v(xdut.xcore.t0) v(vdd)
end
.endc
