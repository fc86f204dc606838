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
* trtol=1, so that the step shortens ahead of the kick's edges by itself and a 100 ns cap will do. At the
* default of 7 the npn model stalled with a 100 ns cap where the kick turns the pair on (one seed of 30
* at slow, at 72.9 us), and the cap was 20 ns
* up to 500 iterations a time point: with the default the npn model stalls at some fast edges
option method=gear reltol=1e-4 itl4=500 trtol=1
save vref vdd xdut.xstart.kick xdut.na pbp

* uic starts from the unpowered state, where every source is at 0 V, with no operating point to solve
* supply ramp, en tied high
tran 0.2u 200u 0 100n uic
* q1's base is node a and its collector pbp
let vbc = v(xdut.na) - v(pbp)
wrdata kick_supply.dat v(vdd) v(xdut.xstart.kick) vbc
let err = abs(v(vref) - v(vref)[length(time)-1])
meas tran supply_at when v(vdd)=1.0795 rise=1
meas tran supply_last when err=1m cross=last
let supply_us = (supply_last - supply_at)*1e6
let supply_end = time[length(time)-1]
set supply_us = "$&supply_us"
set supply_end = "$&supply_end"

* en restart, supply up since 1 us
alterparam ten=20u
reset
tran 0.2u 200u 0 100n uic
let vbc = v(xdut.na) - v(pbp)
wrdata kick_en.dat v(vdd) v(xdut.xstart.kick) vbc
let err = abs(v(vref) - v(vref)[length(time)-1])
meas tran en_last when err=1m cross=last
let en_us = (en_last - 20u)*1e6
let supply_start = $supply_us

* a start that the npn model stopped short of 200 us keeps its last measures, so it prints no
* start time and the post step refuses the run
let supply_end = $supply_end
let en_end = time[length(time)-1]
if supply_end ge 199.99u
  echo "supply_start_us = $&supply_start"
end
if en_end ge 199.99u
  echo "en_start_us = $&en_us"
end
.endc
.end
