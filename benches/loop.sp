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
* next stage: the comparator's input gates, its ptat tail and the trim dac's flat sources
ctap tap 0 20f
cref vref 0 20f
xtail ntail pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtail2 ntail pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vtail ntail 0 0.6
xdac ndac pbf vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdac ndac 0 0.6

.control
set num_threads=1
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
echo "dc_gain_db = $&dc_gain_db"
let crossover_khz = crossover_hz/1e3
echo "crossover_khz = $&crossover_khz"
* the two paths through a and b subtract, so the phase can rise; the margin is taken from +/-180 later
echo "phase_at_crossover_deg = $&phase_at"
.endc
.end
