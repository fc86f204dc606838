tap tree selection error over all 16 codes

vsupply vdd 0 {vdd}
vground vss 0 0

* ladder fed from a current source like the ptat mirror, 0.8 Mohm in all
* taps run from 0.68 V (t0) down to 0.38 V (t15), the span the tree must pass
iladder 0 t0 0.85u
rs0 t0 t1 23.53k
rs1 t1 t2 23.53k
rs2 t2 t3 23.53k
rs3 t3 t4 23.53k
rs4 t4 t5 23.53k
rs5 t5 t6 23.53k
rs6 t6 t7 23.53k
rs7 t7 t8 23.53k
rs8 t8 t9 23.53k
rs9 t9 t10 23.53k
rs10 t10 t11 23.53k
rs11 t11 t12 23.53k
rs12 t12 t13 23.53k
rs13 t13 t14 23.53k
rs14 t14 t15 23.53k
rbottom t15 vss 447.05k

* unloaded copy of the ladder, the intended tap voltages
ireference 0 r0 0.85u
rr0 r0 r1 23.53k
rr1 r1 r2 23.53k
rr2 r2 r3 23.53k
rr3 r3 r4 23.53k
rr4 r4 r5 23.53k
rr5 r5 r6 23.53k
rr6 r6 r7 23.53k
rr7 r7 r8 23.53k
rr8 r8 r9 23.53k
rr9 r9 r10 23.53k
rr10 r10 r11 23.53k
rr11 r11 r12 23.53k
rr12 r12 r13 23.53k
rr13 r13 r14 23.53k
rr14 r14 r15 23.53k
rrbottom r15 0 447.05k

* code from one swept word, each bit at full supply
vword word 0 0
bcode0 code0 0 v=v(vdd)*(floor(v(word)+0.5)-2*floor((floor(v(word)+0.5))/2))
bcode1 code1 0 v=v(vdd)*(floor((v(word)+0.5)/2)-2*floor((v(word)+0.5)/4))
bcode2 code2 0 v=v(vdd)*(floor((v(word)+0.5)/4)-2*floor((v(word)+0.5)/8))
bcode3 code3 0 v=v(vdd)*(floor((v(word)+0.5)/8)-2*floor((v(word)+0.5)/16))

xdut code0 code1 code2 code3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap vdd vss tap_tree

* comparator input gate as the load, channel held near its source potential
vchannel channel 0 0.9
xload channel tap channel vdd sg13_lv_pmos w=1.77u l=1u ng=1 ad=0.6p as=0.6p pd=4.22u ps=4.22u

* test current into the tap for the path resistance, off in the error sweep
itest 0 tap 0

.control
set num_threads=1
option reltol=1e-6 vntol=1e-10 abstol=1e-16
let limit = 50e-6
let ladder_current = 0.85e-6
let test_current = 1e-9

* selection error at the corner
dc vword 0 15 1
let error = vector(16)
let tap_impedance = vector(16)
let index = 0
while index < 16
  let error[index] = v(tap)[index] - v(r{$&index})[index]
  let tap_impedance[index] = v(r{$&index})[index] / ladder_current
  let index = index + 1
end
let tap_errors = mean(abs(error) gt limit) * 16
let worst_error_uv = vecmax(abs(error)) * 1e6
let tap_untested = v(tap)
set corner_plot = $curplot
echo "tap_errors = $&tap_errors"
let supply_current_na = vecmax(abs(i(vsupply))) * 1e9
echo "worst_error_uv = $&worst_error_uv"
echo "supply_current_na = $&supply_current_na"

* series resistance of the selected path from a small test current
* the tap's own ladder impedance is taken off, and the code with the
* weakest gates shows as the largest figure
alter itest dc = $&test_current
dc vword 0 15 1
let path_resistance = (v(tap) - {$corner_plot}.tap_untested) / {$corner_plot}.test_current - {$corner_plot}.tap_impedance
let path_resistance_max_kohm = vecmax(path_resistance) / 1e3
echo "path_resistance_max_kohm = $&path_resistance_max_kohm"
alter itest dc = 0

* leakage at the hot end of the range, same process and supply
option temp=110
dc vword 0 15 1
let error_hot = vector(16)
let index = 0
while index < 16
  let error_hot[index] = v(tap)[index] - v(r{$&index})[index]
  let index = index + 1
end
let worst_error_110c_uv = vecmax(abs(error_hot)) * 1e6
echo "worst_error_110c_uv = $&worst_error_110c_uv"
.endc

.end
