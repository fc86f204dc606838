vdd vdd 0 {supply}
vptat iprobe_n 0 0.3
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4
* newton only, from the start-up state: optran's first argument keeps the newton iteration,
* its zero step deselects the transient op, so a point that does not converge fails
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
op
let ptat_ua = i(vptat) * 1e6
let vref_v = v(vref)
let ab_mv = (v(xdut.na) - v(xdut.nb)) * 1e3
echo "vref_v = $&vref_v"
echo "ptat_ua = $&ptat_ua"
echo "ab_mv = $&ab_mv"

* tian's method: a series voltage probe and a shunt current probe at one break, two ac runs
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 10 100meg
let tv = -v(vgo) / v(pbf)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 100meg
let ti = i(vprobe) / (1 + i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover_hz when gain_db=0 fall=1
meas ac phase_at find phase at=crossover_hz
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase[0]
let crossover_khz = crossover_hz / 1e3
echo "dc_phase_deg = $&dc_phase_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_khz = $&crossover_khz"
* the two paths through a and b subtract, so the phase can rise; the margin is taken from +/-180 later
echo "phase_at_crossover_deg = $&phase_at"
.endc
