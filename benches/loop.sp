scitrip reference loop gain, opened between the ota output and the mirror gates
* tian's method: a series voltage probe and a shunt current probe at one break, two ac runs

vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vdd}
xdut en code0 code1 code2 code3 tap vref pbp pbf vgo ready vdd 0 core
vprobe vgo pbf dc 0 ac 0
iprobe 0 pbf dc 0 ac 0
* next stage: the comparator and trim dac as in use, calibration switch open, code 32
ctap tap 0 20f
xcmp tap vref 0 0 comp o1p o1m pbp pbf vdd 0 comparator
xdac 0 0 0 0 0 tvdd o1p o1m pbf vdd 0 trim_dac
vtrim tvdd 0 {vdd}
ccomp comp 0 20f
* ptat copy that shows the operating point is the intended one; the dc solution is steered there
* by nodesets near the operating point, and refused by the post step if it lands elsewhere
xprobe iprobe_n pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vptat iprobe_n 0 0.3

.nodeset v(pbf)={vdd-0.53} v(pbp)={vdd-0.52} v(vref)=0.47

.control
set num_threads=1
op
let ptat_ua = i(vptat)*1e6
let vref_v = v(vref)
let ab_mv = (v(xdut.na) - v(xdut.nb))*1e3
echo "vref_v = $&vref_v"
echo "ptat_ua = $&ptat_ua"
echo "ab_mv = $&ab_mv"
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 10 100meg
let tv = -v(vgo)/v(pbf)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 100meg
let ti = i(vprobe)/(1 + i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at find phase at=crossover_hz
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase[0]
echo "dc_phase_deg = $&dc_phase_deg"
echo "dc_gain_db = $&dc_gain_db"
let crossover_khz = crossover_hz/1e3
echo "crossover_khz = $&crossover_khz"
* the two paths through a and b subtract, so the phase can rise; the margin is taken from +/-180 later
echo "phase_at_crossover_deg = $&phase_at"
.endc
.end
