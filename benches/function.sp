scitrip whole circuit, calibration then the 16 codes at the corner temperature
* each code's flag is sampled 45 us into its 50 us; the post step counts the wrong ones

vdd vdd 0 pwl(0 0 1u {vdd})
ven en_pin 0 pwl(0 0 1u {vdd})
ren en_pin en 1k
* clock for calibration, stopped low after 600 us as a user may
vclk clk_free 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v = v(clk_free) * (time < 602u)
rclk clk_pin clk 1k

* codes 0 to 15 from 600 us, 50 us each, binary count on the pins
vc0 c0_pin 0 pulse(0 {vdd} 650u 10n 10n 49.99u 100u)
vc1 c1_pin 0 pulse(0 {vdd} 700u 10n 10n 99.99u 200u)
vc2 c2_pin 0 pulse(0 {vdd} 800u 10n 10n 199.99u 400u)
vc3 c3_pin 0 pulse(0 {vdd} 1000u 10n 10n 399.99u 800u)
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
option method=gear reltol=1e-4 itl4=500
save v(vdd) v(flag) v(done) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.vref) v(xdut.tap)
tran 0.5u 1400u

let half = v(vdd)[length(time)-1] / 2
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
let done_ms = done_at * 1e3
echo "done_ms = $&done_ms"
echo "trim_code = $&trim_code"
.endc
.end
