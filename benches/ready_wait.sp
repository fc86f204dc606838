scitrip reference settling against the engine's wait, 1 us supply ramp, then the offset after calibration
* the offset bench with ready, cal and vref saved: how far vref sits from its value after
* calibration when ready rises and when the search starts

.include benches/ramp_code8.inc
vclk clk_free 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v = v(clk_free) * (time < 602u)
rclk clk_pin clk 1k

btap tap_src 0 v = v(vref) - 4m * min(time / 1u, 1) + 8m * min(max((time - 610u) / 400u, 0), 1)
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
option method=gear reltol=1e-4 itl4=500
save v(vdd) v(done) v(comp) v(tap_in) v(vref) v(ready) v(cal)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
tran 0.5u 1020u 0 50n uic
let half = v(vdd)[length(time)-1] / 2
meas tran supply_at when v(vdd)=1.0795 rise=1
meas tran ready_at when v(ready)=$&half rise=1
meas tran cal_at when v(cal)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
* vref once calibrated, before the input ramp starts
meas tran vref_calibrated find v(vref) at=605u
meas tran vref_at_ready find v(vref) at=$&ready_at
meas tran vref_at_cal find v(vref) at=$&cal_at
* the last 1 mV crossing before the search; later points are zeroed so that the comparator's kicks do not count
let early = abs(v(vref) - vref_calibrated) * (time lt cal_at)
meas tran vref_settled_at when early=1m cross=last
let ready_us = (ready_at - supply_at) * 1e6
let settled_us = (vref_settled_at - supply_at) * 1e6
let cal_us = (cal_at - supply_at) * 1e6
let vref_at_ready_mv = (vref_at_ready - vref_calibrated) * 1e3
let vref_at_cal_mv = (vref_at_cal - vref_calibrated) * 1e3
echo "ready_us = $&ready_us"
echo "vref_settled_us = $&settled_us"
echo "search_start_us = $&cal_us"
echo "vref_at_ready_mv = $&vref_at_ready_mv"
echo "vref_at_search_mv = $&vref_at_cal_mv"

meas tran trip_at when v(comp)=$&half rise=1 td=610u
let read_at = trip_at - 2u
meas tran input_at_trip find v(tap_in) at=$&read_at
meas tran vref_at_trip find v(vref) at=$&read_at
let offset_mv = (input_at_trip - vref_at_trip) * 1e3
let residual_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
