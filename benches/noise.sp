scitrip noise at the code-8 trip, an estimate from .noise
* core, comparator, trim dac and interface at dc with the trim code held and done low;
* the die is put at the code-8 trip, where the first stage is linear, and the noise at o1p is
* referred to the comparator input through a 0 V probe in the tap wire

.param trim_code = 32

vdd vdd 0 {vdd}
ven en_pin 0 {vdd}
ren en_pin en 1k
rclk clk 0 1k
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

xcore en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd 0 core
vprobe tap tap_in dc 0 ac 1
xcmp tap_in vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac
xio clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done
+ trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd 0 interface

* wire loads as at the top level
cwtap tap 0 30f
cwref vref 0 30f
cwcomp comp 0 20f
cflag flag 0 50f

.control
set num_threads=1
* no klu here, because it breaks .noise; the 100 gohm shunts let the dc solution through the
* comparator's transition and add under 1 nV/rtHz at the tap
option method=gear reltol=1e-4 rshunt=1e11

* trip temperature, coarse then fine
* every sweep starts at 40 C, because an operating point solved from a far state near the trip
* fails, and one solved from nothing can land in the reference's saturated state
dc temp 40 76 0.25
let half = v(vdd)[0]/2
meas dc coarse when v(comp)=$&half rise=1
let last = coarse + 0.3
set last = "$&last"
dc temp 40 $last 0.01
let half = v(vdd)[0]/2
meas dc trip_c when v(comp)=$&half rise=1
let margin = v(tap) - v(vref)
let slope = deriv(margin)
meas dc slope_at_trip find slope at=trip_c
let slope_mv_per_c = slope_at_trip*1e3
let first = trip_c - 0.5
let last = trip_c + 0.5
set trip = "$&trip_c"
set first = "$&first"
set last = "$&last"
set slope_mv = "$&slope_mv_per_c"

* operating point at the trip, bisected on comp with each point solved afresh, because an
* operating point that follows another analysis fails here
set low = "$first"
set high = "$last"
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  reset
  option temp=$middle
  op
  let high_side = v(comp) gt v(vdd)/2
  if high_side
    set high = $middle
  else
    set low = $middle
  end
end
reset
option temp=$middle
op
let vref_v = v(vref)
let margin_mv = (v(tap) - v(vref))*1e3
let o1p_v = v(o1p)
let o1m_v = v(o1m)
let comp_v = v(comp)
echo "trip8_c = $trip"
echo "noise_at_c = $middle"
echo "vref_v = $&vref_v"
echo "tap_less_vref_mv = $&margin_mv"
echo "o1p_v = $&o1p_v"
echo "o1m_v = $&o1m_v"
echo "comp_v = $&comp_v"

* noise at o1p, referred to the input by the low-frequency gain
reset
option temp=$middle
noise v(o1p) vprobe dec 10 1 100meg 1
setplot noise1
let gain = sqrt(onoise_spectrum[0]/inoise_spectrum[0])
let input_density_nv = sqrt(inoise_spectrum[30])*1e9
set gain = "$&gain"
set density = "$&input_density_nv"
setplot noise2
let input_rms_uv = onoise_total/$gain*1e6
let input_rms_mc = input_rms_uv*1e-3/$slope_mv*1e3
echo "tap_slope_mv_per_c = $slope_mv"
echo "first_stage_gain = $gain"
echo "input_density_1khz_nv = $density"
echo "input_noise_uv_rms = $&input_rms_uv"
echo "input_noise_mc_rms = $&input_rms_mc"
print all
.endc
.end
