comparator balance in calibration against the trip in use, one trim code
* run at fast with and without mismatch; the biases come from kit diodes fed by current sources,
* so no bipolar is in the run

* supply
vsupply vdd 0 {vdd}

* bias stand-ins, units as in the core
iptat pbp 0 0.343u
btemp kelvin 0 v=(temper+273.15)/300.15
rtemp kelvin 0 1meg
xpbp pbp pbp vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
iflat pbf 0 0.733u
xpbf1 pbf pbf vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpbf2 pbf pbf vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference and tap behind their source impedances
* the tap sits 4 mV below vref until 610 us, rises by 8 mV over 400 us, then falls back
vrefsource vrefs 0 0.5
rref vrefs vref 1.2meg
cref vref 0 1.4p
vtapdc tapdc 0 0
btap taps 0 v=v(vrefs) + v(tapdc) - 4m + 8m*min(max((time - 610u)/400u, 0), 1) - 8m*min(max((time - 1010u)/400u, 0), 1)
rtap taps tap 0.8meg
ctap tap 0 30f

* clock and reset, clock stopped low after 600 us
ven en 0 pwl(0 0 1u {vdd})
vready ready 0 pwl(0 0 2u 0 3u {vdd})
vclk clk_free 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
bclk clk_pin 0 v=v(clk_free)*(time < 602u)
rclk clk_pin clk 1k

* trim and control from the engine in transient, from the selectors in dc
vdcsel dcsel 0 0
vcalsel calsel 0 0
vdonesel donesel 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
bcal cal 0 v=v(dcsel)*v(vdd)*v(calsel) + (1 - v(dcsel))*v(cal_io)
bdone done 0 v=v(dcsel)*v(vdd)*v(donesel) + (1 - v(dcsel))*v(done_io)
btrim0 trim0 0 v=v(dcsel)*v(vdd)*v(sel0) + (1 - v(dcsel))*v(trim0_io)
btrim1 trim1 0 v=v(dcsel)*v(vdd)*v(sel1) + (1 - v(dcsel))*v(trim1_io)
btrim2 trim2 0 v=v(dcsel)*v(vdd)*v(sel2) + (1 - v(dcsel))*v(trim2_io)
btrim3 trim3 0 v=v(dcsel)*v(vdd)*v(sel3) + (1 - v(dcsel))*v(trim3_io)
btrim4 trim4 0 v=v(dcsel)*v(vdd)*v(sel4) + (1 - v(dcsel))*v(trim4_io)
btrim5 trim5 0 v=v(dcsel)*v(vdd)*v(sel5) + (1 - v(dcsel))*v(trim5_io)

xcmp tap vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac
xio clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done
+ trim0_io trim1_io trim2_io trim3_io trim4_io trim5_io cal_io done_io vdd 0 interface
ccomp comp 0 20f
cflag flag 0 50f

.include $ROOT/benches/engine.inc

.control
set num_threads=1
option method=gear reltol=1e-4

* bias at the die temperature
op
* core's unit currents at tt: the ptat unit 0.343 uA at 27 C, the flat unit 0.366 uA at 27 C
* and 1.5% lower at 110 C, two units into the pbf stand-in
let iptat = 0.343u*v(kelvin)
alter iptat dc=$&iptat
let rise = 300.15*(v(kelvin) - 1)
let iflat = 0.733u*(1 - 9.9e-5*rise - 1e-6*rise*rise)
alter iflat dc=$&iflat
alter vdcsel dc=1
op
let halfv = v(vdd)/2
set half = $&halfv

* balance code with the input on vref: the lowest code that sends comp high
* vectors live in the plot of their analysis, so loop state is carried in variables
alter vcalsel dc=1
set balance = 64
set code = 63
repeat 64
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    set level = "$&level"
    alter vsel$bit dc=$level
  end
  op
  let high = v(comp) gt $half
  if high
    set balance = $code
  end
  let next = $code - 1
  set code = "$&next"
end
echo "balance_code = $balance"

* trip in use at the balance code and one below, then with the source impedance shorted
alter vcalsel dc=0
foreach source 800e3 1
  alter rtap $source
  foreach below 0 1
    let code = $balance - $below
    let rest = code
    foreach bit 0 1 2 3 4 5
      let level = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      set level = "$&level"
      alter vsel$bit dc=$level
    end
    set code = "$&code"
    dc vtapdc -0.01 0.01 0.00005
    meas dc coarse when v(comp)=$half rise=1
    let first = coarse - 0.0002
    let last = coarse + 0.0002
    set first = "$&first"
    set last = "$&last"
    dc vtapdc $first $last 0.000002
    meas dc vref_trip find v(vref) when v(comp)=$half rise=1
    meas dc tap_trip find v(tap) when v(comp)=$half rise=1
    meas dc source_trip find v(taps) when v(comp)=$half rise=1
    let trip_mv = (tap_trip - vref_trip)*1e3
    let input_na = (source_trip - tap_trip)/$source*1e9
    echo "dc trip at code $code, source $source ohm: $&trip_mv mV, input current $&input_na nA"
  end
end
* the transient runs at 1.5 Mohm, about the impedance of an upper tap through the tree, where the
* kick from the pair's gate charge is largest
alter rtap 1.5e6

* calibration by the engine, then the input swept up and down
alter vdcsel dc=0
tran 0.5u 1410u
let vdd_end = v(vdd)[length(time)-1]
let half = vdd_end/2
meas tran cal_rise when v(cal_io)=$&half rise=1
meas tran done_at when v(done_io)=$&half rise=1
let edge = 5e-6
while edge lt done_at
  if edge gt cal_rise
    meas tran comp_now find v(comp) at=$&edge
    let trial = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5
      meas tran bit_now find v(trim$bit) at=$&edge
      let trial = trial + weight*(bit_now gt half)
      let weight = 2*weight
    end
    let high = comp_now gt half
    let expected = trial ge $balance
    let edge_us = edge*1e6
    echo "decision at $&edge_us us: trial $&trial comp $&high dc $&expected"
  end
  let edge = edge + 10e-6
end
let last = length(time) - 1
let trim_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + weight*(v(trim$bit)[last] gt half)
  let weight = 2*weight
end
* the edge kicks the tap and vref for about a microsecond, so both are read 2 us before it
meas tran level_before find v(comp) at=609u
meas tran up_at when v(comp)=$&half rise=1 td=610u
meas tran down_at when v(comp)=$&half fall=1 td=1010u
let up_before = up_at - 2u
let down_before = down_at - 2u
meas tran tap_up find v(tap) at=$&up_before
meas tran vref_up find v(vref) at=$&up_before
meas tran tap_down find v(tap) at=$&down_before
meas tran vref_down find v(vref) at=$&down_before
let up_end = up_at + 5u
let down_end = down_at + 5u
meas tran tap_low min v(tap) from=$&up_before to=$&up_end
meas tran tap_high max v(tap) from=$&down_before to=$&down_end
meas tran level_after find v(comp) at=1405u
let comp_between = (v(comp) gt 0.1*vdd_end) * (v(comp) lt 0.9*vdd_end)
meas tran comp_between_s integ comp_between from=610u to=1410u
let comp_midrail_us = comp_between_s*1e6
let rising_mv = (tap_up - vref_up)*1e3
let falling_mv = (tap_down - vref_down)*1e3
let kick_up_mv = (tap_low - tap_up)*1e3
let kick_down_mv = (tap_high - tap_down)*1e3
echo "trim_code = $&trim_code"
echo "rising_mv = $&rising_mv"
echo "falling_mv = $&falling_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "comp_before_v = $&level_before"
echo "comp_after_v = $&level_after"
echo "comp_midrail_us = $&comp_midrail_us"
.endc
.end
