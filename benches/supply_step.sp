scitrip supply steps after calibration with the clock stopped, code 8

* code 8 (58 C), 31 C above the die at tt
vc3 c3_pin 0 pwl(0 0 1u 1.08 700u 1.08 701u 1.32 800u 1.32 801u 1.08)
rc3 c3_pin code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k

.include $ROOT/benches/supply_step.inc
.end
