scitrip whole circuit on a 10 ms supply ramp with en tied high, then the offset after calibration
* the search runs wherever ready lets it on the ramp; after the ramp the positive input is ramped
* through vref behind a ladder-like impedance, as in the offset bench

.param tramp=10m
* the b sources read these by name: a sum in braces inside their expressions gave wrong values
.param clock_stop={tramp + 602u} input_start={tramp + 610u}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en_pin 0 pwl(0 0 {tramp} {vdd})
ren en_pin en 1k
vc3 c3_pin 0 pwl(0 0 {tramp} {vdd})
rc3 c3_pin code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k

* clock stopped low 600 us after the ramp
vclk clk_free 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v = v(clk_free) * (time < clock_stop)
rclk clk_pin clk 1k

* input: vref - 4 mV from the end of the supply ramp until 610 us after it, then up by 20 uV/us to vref + 4 mV
btap tap_src 0 v = v(vref) - 4m * min(time / tramp, 1) + 8m * min(max((time - input_start) / 400u, 0), 1)
rtap tap_src tap_in 800k

xcore en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd 0 core
* estimated wire loads of the core's bias ports, until the extracted core is simulated
cwf pbf 0 30f
cwp pbp 0 30f
xcmp tap_in vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac
xio clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done
+ trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd 0 interface
ctap tap 0 20f
cin tap_in 0 30f
cflag flag 0 50f
ccomp comp 0 20f

.include benches/engine.inc

.control
set num_threads=1
* trtol=1 as in the core's ramp decks, against the npn stall at the kick's edge
option method=gear reltol=1e-4 itl4=500 trtol=1
save v(vdd) v(ready) v(cal) v(done) v(comp) v(tap_in) v(vref) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 1u 11.02m 0 100n uic
let half = v(vdd)[length(time)-1] / 2
meas tran ready_at when v(ready)=$&half rise=1
meas tran cal_at when v(cal)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
meas tran ready_vdd find v(vdd) at=$&ready_at
meas tran search_vdd find v(vdd) at=$&cal_at
meas tran done_vdd find v(vdd) at=$&done_at
let ready_ms = ready_at * 1e3
let done_ms = done_at * 1e3
echo "ready_ms = $&ready_ms"
echo "done_ms = $&done_ms"

meas tran trip_at when v(comp)=$&half rise=1 td=10.61m
let read_at = trip_at - 2u
meas tran input_at_trip find v(tap_in) at=$&read_at
meas tran vref_at_trip find v(vref) at=$&read_at
let last = length(time) - 1
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + weight * (v(trim$bit)[last] gt half)
  let weight = 2 * weight
end
let offset_mv = (input_at_trip - vref_at_trip) * 1e3
let residual_mv = abs(offset_mv)
echo "trim_code = $&trim_code"
echo "offset_mv = $&offset_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
