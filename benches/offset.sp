scitrip comparator offset after calibration
* the core supplies the biases and vref; after calibration the positive input is ramped
* slowly through vref behind a ladder-like impedance and the rising trip is read against vref

.include benches/ramp_code8.inc
* clock for calibration, 60 periods and then low from 600 us. A pulse count stops the source's
* breakpoints as well, which a gate after the source did not
vclk clk_pin 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u 60)
rclk clk_pin clk 1k

* input: vref - 4 mV from the end of the supply ramp until 610 us, then up by 20 uV/us to vref + 4 mV
btap tap_src 0 v = v(vref) - 4m * min(time / 1u, 1) + 8m * min(max((time - 610u) / 400u, 0), 1)
rtap tap_src tap_in 800k

xcore en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd 0 core
* estimated wire loads of the core's bias ports between blocks
cwf pbf 0 30f
cwp pbp 0 30f
xcmp tap_in vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac
xio clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done
+ trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd 0 interface
* the core's own tap stays on the tree, loaded as in use
ctap tap 0 20f
cin tap_in 0 30f
cflag flag 0 50f
* comp wire as at the top level
ccomp comp 0 20f

.include benches/engine.inc

.control
set num_threads=1
* up to 500 iterations a time point: with the default the npn model stalls at some comparator edges
option method=gear reltol=1e-4 itl4=500
save v(vdd) v(done) v(comp) v(tap_in) v(vref) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
* the step is capped at the print step only. The 50 ns cap was set for npn stalls in the start-up's kick
* (3 of 10 seeds at slow) on the schematic core under sparse 1.3, and no seed stalls without it now
tran 0.5u 1020u 0 0.5u uic
let half = v(vdd)[length(time)-1] / 2
meas tran done_at when v(done)=$&half rise=1
meas tran comp_at_start find v(comp) at=610u
meas tran trip_at when v(comp)=$&half rise=1 td=610u
* the edge kicks tap_in and vref for about a microsecond, so both are read 2 us before it,
* where the ramp has moved by 40 uV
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
