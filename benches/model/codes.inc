* every code through the tap tree at the corner's temperature, from the start-up state
* the word steps along the gray-code path and holds each code for 2 us, which settles the tap many
* times over. A dc sweep of the word stopped where a code inverter flips (klu singular matrix in the
* ladder copy at tt, in 0.05 and 0.01 steps), so the steps are a transient from the dc state

vdd vdd 0 {supply}
vptat iprobe_n 0 0.3
vword word 0 pwl(0 0 2u 0 2.5u 1 4.5u 1 5u 2 7u 2 7.5u 3 9.5u 3 10u 4 12u 4 12.5u 5 14.5u 5 15u 6 17u 6
+ 17.5u 7 19.5u 7 20u 8 22u 8 22.5u 9 24.5u 9 25u 10 27u 10 27.5u 11 29.5u 11 30u 12 32u 12 32.5u 13
+ 34.5u 13 35u 14 37u 14 37.5u 15)
.include $ROOT/benches/model/circuit.inc

.control
set num_threads=1
option method=gear reltol=1e-4
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
save v(word) v(code0) v(code1) v(code2) v(code3) v(tap) v(xdut.t0) v(vref) i(vptat) v(vdd)
tran 0.1u 39.5u 0 50n
linearize
let ratio = v(tap) / v(xdut.t0)
let ptat_ua = i(vptat) * 1e6
let code = v(code0) gt v(vdd) / 2
let code = code + 2 * (v(code1) gt v(vdd) / 2) + 4 * (v(code2) gt v(vdd) / 2) + 8 * (v(code3) gt v(vdd) / 2)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(word) code ratio v(vref) ptat_ua v(vdd)
.endc
