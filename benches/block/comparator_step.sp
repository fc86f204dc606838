comparator decision time at 0.3 mV overdrive

* supply
vsupply vdd 0 {vdd}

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
vtap tapdc 0 0.5
* input step from 20 mV beyond the trip to 0.3 mV past it, sign set by dirsel
vdirsel dirsel 0 1
vedge edge 0 pwl(0 0 20u 0 20.01u 1)
bstep taps tapdc v=v(dirsel)*20.3m*v(edge)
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
vsel5 sel5 0 1
btrim0 trim0 0 v=v(vdd)*v(sel0)
btrim1 trim1 0 v=v(vdd)*v(sel1)
btrim2 trim2 0 v=v(vdd)*v(sel2)
btrim3 trim3 0 v=v(vdd)*v(sel3)
btrim4 trim4 0 v=v(vdd)*v(sel4)
btrim5 trim5 0 v=v(vdd)*v(sel5)

xcmp tap vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac

* next stage on comp
xloadp flagb comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadn flagb comp 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.control
set num_threads=1
option reltol=1e-4 method=gear

* bias at the die temperature
op
* core's unit currents at tt: the ptat unit 0.343 uA at 27 C, the flat unit 0.366 uA at 27 C
* and 1.5% lower at 110 C, two units into the pbf stand-in
let iptat = 0.343u*v(kelvin)
alter iptat dc=$&iptat
let rise = 300.15*(v(kelvin) - 1)
let iflat = 0.733u*(1 - 9.9e-5*rise - 1e-6*rise*rise)
alter iflat dc=$&iflat

* trip at code 32 with done low, coarse then fine
op
let halfv = v(vdd)/2
set half = $&halfv
let highv = 0.9*v(vdd)
let lowv = 0.1*v(vdd)
set high = $&highv
set low = $&lowv
dc vtap 0.47 0.53 0.00005
meas dc tap when v(comp)=$half rise=1
let first = tap - 0.0002
let last = tap + 0.0002
set first = $&first
set last = $&last
dc vtap $first $last 0.000001
meas dc tap when v(comp)=$half rise=1
set tap32 = $&tap

* rising decision, timed to 90% of the supply
let start = $tap32 - 0.02
set start = $&start
alter vtap dc=$start
tran 0.05u 60u
meas tran trise when v(comp)=$high rise=1 from=20u
set trise = $&trise

* falling decision, timed to 10% of the supply
let start = $tap32 + 0.02
set start = $&start
alter vtap dc=$start
alter vdirsel dc=-1
tran 0.05u 60u
meas tran tfall when v(comp)=$low fall=1 from=20u
set tfall = $&tfall

let rise_us = ($trise - 20u)*1e6
let fall_us = ($tfall - 20u)*1e6
let decide_us = rise_us
if fall_us gt rise_us
  let decide_us = fall_us
end
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "decide_us = $&decide_us"
.endc

.end
