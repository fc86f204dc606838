* supply from a 1 us ramp, en tied high through its pin, code 8 on the pins
vdd vdd 0 pwl(0 0 1u {vdd})
ven en_pin 0 pwl(0 0 1u {vdd})
ren en_pin en 1k
vc3 c3_pin 0 pwl(0 0 1u {vdd})
rc3 c3_pin code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
