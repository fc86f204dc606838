* core on a slow supply ramp; the deck sets tramp, ten and tstop

vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven enp 0 pwl(0 0 {ten} 0 {ten+1u} {vdd})
ren enp en 1k
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
* code 8: code3 tied high, so it follows the supply up
rc3 vdd code3 1k
xdut en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd 0 core
* estimated wire loads of the core's bias ports between blocks
cwf pbf 0 30f
cwp pbp 0 30f

* next stage: the comparator's input gates
ctap tap 0 20f
cref vref 0 20f
