comparator input noise at its trip, an estimate from .noise
* run at 58 C, the code-8 trip; the tap and vref come through rppd resistors of the core's source
* impedances, so the ladder's thermal noise is in the figure and the reference's active devices are not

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

* reference and tap through about 1.2 and 0.8 Mohm of rppd
vrefsource vrefs 0 0.5
xrref vrefs vref 0 rppd w=0.5u l=2300u
cref vref 0 1.4p
vtap taps 0 dc 0.5 ac 1
xrtap taps tap 0 rppd w=0.5u l=1540u
ctap tap 0 30f

* calibration off, done low, trim code 32
vcal cal 0 0
vdone done 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xcmp tap vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac
xloadp flagb comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadn flagb comp 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.control
set num_threads=1
* no klu here, because it breaks .noise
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
op
let halfv = v(vdd)/2
set half = $&halfv

* trip, then 20 uV below it, where the first stage is linear
dc vtap 0.47 0.53 0.00005
meas dc edge when v(comp)=$half rise=1
let low = edge - 0.001
let high = edge + 0.0002
set low = $&low
set high = $&high
dc vtap $low $high 0.000001
meas dc trip when v(comp)=$half rise=1
let bias = trip - 20u
let trip_mv = (trip - 0.5)*1e3
set bias = $&bias
set trip_mv = $&trip_mv
alter vtap dc=$bias
op
let o1p_v = v(o1p)
let o1m_v = v(o1m)
echo "trip_mv = $trip_mv"
echo "o1p_v = $&o1p_v"
echo "o1m_v = $&o1m_v"

* noise at o1p over 1 Hz to 100 MHz, referred to the tap source by the gain at 1 Hz
noise v(o1p) vtap dec 10 1 100meg
let output_uv = onoise_total*1e6
set output_uv = "$&output_uv"
ac dec 1 1 10
let gain = mag(v(o1p))[0]
let input_uv = $output_uv/gain
echo "first_stage_gain = $&gain"
echo "input_noise_uv_rms = $&input_uv"

* density at 10 kHz, below the first-stage pole, against the thermal noise of the two rppd paths;
* every device's share goes to contributions.txt, where the rppd resistors must show body noise
noise v(o1p) vtap lin 1 10k 10k 1
print all > contributions.txt
let density_nv = inoise_spectrum*1e9
let thermal_nv = sqrt(4*1.380649e-23*($temp + 273.15)*(0.8e6 + 1.2e6))*1e9
echo "input_density_10khz_nv = $&density_nv"
echo "rppd_thermal_density_nv = $&thermal_nv"
.endc
.end
