scitrip supply steps after calibration with the clock stopped, code 4

* code 4 (34 C), 7 C above the die at tt, where a step that moves tap - vref by a few mV
* would raise the flag
vc2 c2_pin 0 pwl(0 0 1u 1.08 700u 1.08 701u 1.32 800u 1.32 801u 1.08)
rc2 c2_pin code2 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc3 code3 0 1k

.include $ROOT/benches/supply_step.inc
.end
