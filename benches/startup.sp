scitrip core start-up, supply ramp then en restart
* both starts run on one mismatch sample; the slower one is reported

.param ten=1p
vdd vdd 0 pwl(0 0 1u {vdd})
ven enp 0 pwl(0 0 {ten} 0 {ten+1u} {vdd})
ren enp en 1k
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
* code 8, its pin following the supply up
vc3 code3 0 pwl(0 0 1u {vdd})
xdut en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd 0 core
* estimated wire loads of the core's bias ports between blocks
cwf pbf 0 30f
cwp pbp 0 30f
* next stage: the comparator's input gates and the ladder mirror's load
ctap tap 0 20f
cref vref 0 20f

.control
set num_threads=1
* the step is capped at 20 ns because the npn model stalls where the kick turns the pair on (one mismatch seed of 30 at slow stopped at 72.9 us with 100 ns)
* up to 500 iterations a time point: with the default the npn model stalls at some fast edges
option method=gear reltol=1e-4 itl4=500
save vref vdd en xdut.xstart.kick xdut.na pbp

* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
* supply ramp, en tied high
tran 0.2u 200u 0 20n uic
* q1's base is node a and its collector pbp
let vbc = v(xdut.na) - v(pbp)
wrdata kick_supply.dat v(vdd) v(xdut.xstart.kick) vbc
let err = abs(v(vref) - v(vref)[length(time)-1])
meas tran supply_at when v(vdd)=1.0795 rise=1
meas tran supply_last when err=1m cross=last
let supply_us = (supply_last - supply_at)*1e6
set supply_us = "$&supply_us"

* en restart, supply up since 1 us
alterparam ten=20u
reset
tran 0.2u 200u 0 20n uic
let vbc = v(xdut.na) - v(pbp)
wrdata kick_en.dat v(vdd) v(xdut.xstart.kick) vbc
let err = abs(v(vref) - v(vref)[length(time)-1])
meas tran en_last when err=1m cross=last
let en_us = (en_last - 20u)*1e6
let supply_start = $supply_us
echo "supply_start_us = $&supply_start"
echo "en_start_us = $&en_us"
.endc
.end
