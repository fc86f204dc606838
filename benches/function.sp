scitrip whole circuit, calibration then the 16 codes at the corner temperature
* each code's flag is sampled 45 us into its 50 us; the post step counts the wrong ones

vdd vdd 0 pwl(0 0 1u {vdd})
ven en_pin 0 pwl(0 0 1u {vdd})
ren en_pin en 1k
* clock for calibration, stopped low after 600 us as a user may
vclk clk_free 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v = v(clk_free) * (time < 602u)
rclk clk_pin clk 1k

* codes 0 to 15 from 600 us, 50 us each, binary count on the pins, then code 1 and at 1450 us a
* step to code 4, whose tap lies well below vref at 27 C, so the flag falls with the hysteresis engaged
vc0 c0_pin 0 pwl(0 0 650u 0 650.01u {vdd} 700u {vdd} 700.01u 0 750u 0 750.01u {vdd} 800u {vdd} 800.01u 0
+ 850u 0 850.01u {vdd} 900u {vdd} 900.01u 0 950u 0 950.01u {vdd} 1000u {vdd} 1000.01u 0 1050u 0 1050.01u {vdd}
+ 1100u {vdd} 1100.01u 0 1150u 0 1150.01u {vdd} 1200u {vdd} 1200.01u 0 1250u 0 1250.01u {vdd} 1300u {vdd}
+ 1300.01u 0 1350u 0 1350.01u {vdd} 1450u {vdd} 1450.01u 0)
vc1 c1_pin 0 pwl(0 0 700u 0 700.01u {vdd} 800u {vdd} 800.01u 0 900u 0 900.01u {vdd} 1000u {vdd} 1000.01u 0
+ 1100u 0 1100.01u {vdd} 1200u {vdd} 1200.01u 0 1300u 0 1300.01u {vdd} 1400u {vdd} 1400.01u 0)
vc2 c2_pin 0 pwl(0 0 800u 0 800.01u {vdd} 1000u {vdd} 1000.01u 0 1200u 0 1200.01u {vdd} 1400u {vdd} 1400.01u 0
+ 1450u 0 1450.01u {vdd})
vc3 c3_pin 0 pwl(0 0 1000u 0 1000.01u {vdd} 1400u {vdd} 1400.01u 0)
rc0 c0_pin code0 1k
rc1 c1_pin code1 1k
rc2 c2_pin code2 1k
rc3 c3_pin code3 1k

.include analog/scitrip.sp
xdut en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd 0 scitrip
cflag flag 0 50f
cdone done 0 50f

.include benches/engine.inc

.control
set num_threads=1
* up to 500 iterations a time point: with the default the npn model stalls at some comparator edges
* currents here run from picoamps to a microamp; with the default abstol and chgtol the npn model
* stopped at a code edge at slow ('timestep too small' in q1)
option method=gear reltol=1e-4 itl4=500 abstol=1e-13 chgtol=1e-16
save v(vdd) v(flag) v(done) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.vref) v(xdut.tap) v(xdut.comp) v(xdut.xcmp.hold)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 0.5u 1500u uic

let half = v(vdd)[length(time)-1] / 2
let high_level = 0.9 * v(vdd)[length(time)-1]
let low_level = 0.1 * v(vdd)[length(time)-1]
meas tran done_at when v(done)=$&half rise=1
let last = length(time) - 1
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + weight * (v(xdut.trim$bit)[last] gt half)
  let weight = 2 * weight
end

echo "die_c = $temp"
let code = 0
while code < 16
  let sample_at = 645e-6 + 50e-6 * code
  * a failed measure keeps its old value, so a missing sample prints -2, which the post step refuses
  let flag_level = -1
  meas tran flag_level find v(flag) at=$&sample_at
  let high = (flag_level gt half) - 2 * (flag_level lt 0)
  echo "flag_code$&code = $&high"
  let code = code + 1
end

* falling code step, code 1 to 4 at 1450 us
* it is read only with both thresholds more than 5 C from the die, so the tap crosses vref by
* several mV whatever the trip error of the core
let step_applies = ($temp gt 21) * ($temp lt 29)
echo "step_applies = $&step_applies"
if step_applies
  meas tran step_flag_before find v(flag) at=1445u
  meas tran step_hold_before find v(xdut.xcmp.hold) at=1445u
  meas tran step_tap_before find v(xdut.tap) at=1445u
  meas tran step_vref_before find v(xdut.vref) at=1445u
  meas tran step_flag_after find v(flag) at=1495u
  meas tran step_hold_after find v(xdut.xcmp.hold) at=1495u
  meas tran step_tap_after find v(xdut.tap) at=1495u
  meas tran step_vref_after find v(xdut.vref) at=1495u
  let step_margin_before_mv = (step_tap_before - step_vref_before) * 1e3
  let step_margin_after_mv = (step_tap_after - step_vref_after) * 1e3
  let step_flag_before = step_flag_before gt half
  let step_flag_after = step_flag_after gt half
  let step_hold_before = step_hold_before gt half
  let step_hold_after = step_hold_after gt half
  * the fall of comp is timed only where the flag fell, and -1 stands for no edge
  let step_decision_us = -1
  let step_edge_ns = -1
  if step_flag_before * (1 - step_flag_after)
    meas tran comp_high_at when v(xdut.comp)=$&high_level fall=1 td=1450u
    meas tran comp_low_at when v(xdut.comp)=$&low_level fall=1 td=1450u
    let step_decision_us = (comp_high_at - 1450e-6) * 1e6
    let step_edge_ns = (comp_low_at - comp_high_at) * 1e9
  end
  echo "step_flag_before = $&step_flag_before"
  echo "step_flag_after = $&step_flag_after"
  echo "step_hold_before = $&step_hold_before"
  echo "step_hold_after = $&step_hold_after"
  echo "step_margin_before_mv = $&step_margin_before_mv"
  echo "step_margin_after_mv = $&step_margin_after_mv"
  echo "step_decision_us = $&step_decision_us"
  echo "step_edge_ns = $&step_edge_ns"
end

* time that comp spends between 10% and 90% of the supply after done, every code change included
let comp_between = (v(xdut.comp) gt low_level) * (v(xdut.comp) lt high_level)
meas tran comp_between_s integ comp_between from=$&done_at to=1500u
let comp_midrail_us = comp_between_s * 1e6
echo "comp_midrail_us = $&comp_midrail_us"

let done_ms = done_at * 1e3
echo "done_ms = $&done_ms"
echo "trim_code = $&trim_code"
.endc
.end
