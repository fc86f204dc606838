comparator rising trip against trim code, hysteresis and supply current

* supplies, with ammeters for the two blocks
vsupply vdd 0 {vdd}
vcmpmeter vdd vddcmp 0
vdacmeter vdd vdddac 0

* bias stand-ins, kit diodes fed like the core's mirrors
* the bias currents are set from the die temperature in .control, because a b-source
* that reads temper stalls the transient at the regenerative edge
iptat pbp 0 0.343u
btemp kelvin 0 v=(temper+273.15)/300.15
rtemp kelvin 0 1meg
xpbp pbp pbp vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
iflat pbf 0 0.733u
xpbf1 pbf pbf vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpbf2 pbf pbf vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference and tap behind their source impedances
vrefsource vrefs 0 0.5
rref vrefs vref 1.2meg
cref vref 0 2p
vtap taps 0 0.5
rtap taps tap 0.8meg

* digital controls, 0/1 selectors scaled to the supply
vcalsel calsel 0 0
vdonesel donesel 0 0
bcal cal 0 v=v(vdd)*v(calsel)
bdone done 0 v=v(vdd)*v(donesel)
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
btrim0 trim0 0 v=v(vdd)*v(sel0)
btrim1 trim1 0 v=v(vdd)*v(sel1)
btrim2 trim2 0 v=v(vdd)*v(sel2)
btrim3 trim3 0 v=v(vdd)*v(sel3)
btrim4 trim4 0 v=v(vdd)*v(sel4)
btrim5 trim5 0 v=v(vdd)*v(sel5)

xcmp tap vref cal done comp o1p o1m pbp pbf vddcmp 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdddac 0 trim_dac

* next stage on comp
xloadp flagb comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadn flagb comp 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.control
set num_threads=1
* a 100 gohm shunt on every node lets the dc sweep through the hysteresis fold
option reltol=1e-4 method=gear rshunt=1e11

* bias at the die temperature
* vectors live in their own plot, so results are carried in variables
op
* core's unit currents at tt: the ptat unit 0.343 uA at 27 C, the flat unit 0.366 uA at 27 C
* and 1.5% lower at 110 C, two units into the pbf stand-in
let iptat = 0.343u*v(kelvin)
alter iptat dc=$&iptat
let rise = 300.15*(v(kelvin) - 1)
let iflat = 0.733u*(1 - 9.9e-5*rise - 1e-6*rise*rise)
alter iflat dc=$&iflat
op
let halfv = v(vdd)/2
set half = $&halfv

* rising trip at codes 0, 31, 32, 63, coarse sweep then a 1 uV sweep around the edge
foreach code 0 31 32 63
  foreach bit 0 1 2 3 4 5
    let level = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    set level = $&level
    alter vsel$bit dc=$level
  end
  dc vtap 0.47 0.53 0.00005
  meas dc edge when v(comp)=$half rise=1
  * the fine sweep starts 1 mV low, because an operating point closer to the trip can fail
  let low = edge - 0.001
  let high = edge + 0.0002
  set low = $&low
  set high = $&high
  dc vtap $low $high 0.000001
  meas dc tap when v(comp)=$half rise=1
  set tap$code = $&tap
end

* hysteresis at code 32 with done high
alter vsel0 dc=0
alter vsel1 dc=0
alter vsel2 dc=0
alter vsel3 dc=0
alter vsel4 dc=0
alter vsel5 dc=1
alter vdonesel dc=1

* rising trip, swept up from below the band where the operating point is unique.
* both sweeps with done high take 10 uV steps, because with 1 uV steps the solver followed the
* unstable mid-rail solution of the hysteresis loop past the trip at ff, 110 C and 1.08 V
let start = $tap32 - 0.003
let stop = $tap32 + 0.001
set start = $&start
set stop = $&stop
dc vtap $start $stop 0.00001
meas dc tap when v(comp)=$half rise=1
set taphigh = $&tap

* falling trip, swept down from 20 mV above the band so that the sweep follows the high branch
let start = $tap32 + 0.02
let stop = $tap32 - 0.003
set start = $&start
set stop = $&stop
dc vtap $start $stop -0.00001
meas dc tap when v(comp)=$half fall=1
set taplow = $&tap

* idle current with comp low and high, from transients
alter vdonesel dc=0
let below = $tap32 - 0.01
let above = $tap32 + 0.01
set below = $&below
set above = $&above
alter vtap dc=$below
tran 0.1u 20u
meas tran icmp avg i(vcmpmeter) from=10u to=20u
meas tran idac avg i(vdacmeter) from=10u to=20u
set ilow = $&icmp
set idac = $&idac
alter vtap dc=$above
tran 0.1u 20u
meas tran icmp avg i(vcmpmeter) from=10u to=20u
set ihigh = $&icmp

let trip0_mv = ($tap0 - 0.5)*1000
let trip31_mv = ($tap31 - 0.5)*1000
let trip32_mv = ($tap32 - 0.5)*1000
let trip63_mv = ($tap63 - 0.5)*1000
let trim_range_lo_mv = trip63_mv
let trim_range_hi_mv = trip0_mv
let trim_step_mv = (trip0_mv - trip63_mv)/63
let dnl_mid_steps = (trip31_mv - trip32_mv)/trim_step_mv - 1
let rise_shift_mv = ($taphigh - $tap32)*1000
let hysteresis_mv = ($taphigh - $taplow)*1000
let idd_low_ua = $ilow*1e6
let idd_ua = $ihigh*1e6
let idd_dac_ua = $idac*1e6
* magnitudes for the rows: each side's reach from zero, the mid-code dnl, and the idle current of
* both blocks with comp low
let trim_reach_up_mv = trip0_mv
let trim_reach_down_mv = -trip63_mv
let dnl_mid_abs_steps = abs(dnl_mid_steps)
let idd_idle_ua = idd_low_ua + idd_dac_ua
echo "trip0_mv = $&trip0_mv"
echo "trip31_mv = $&trip31_mv"
echo "trip32_mv = $&trip32_mv"
echo "trip63_mv = $&trip63_mv"
echo "trim_range_lo_mv = $&trim_range_lo_mv"
echo "trim_range_hi_mv = $&trim_range_hi_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "dnl_mid_steps = $&dnl_mid_steps"
echo "rise_shift_mv = $&rise_shift_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_ua = $&idd_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "trim_reach_up_mv = $&trim_reach_up_mv"
echo "trim_reach_down_mv = $&trim_reach_down_mv"
echo "dnl_mid_abs_steps = $&dnl_mid_abs_steps"
echo "idd_idle_ua = $&idd_idle_ua"
.endc

.end
