scitrip tap selection through the resistor array and tap tree, all 16 codes

vsupply vdd 0 {vdd}
vground vss 0 0

* ptat copy into the ladder top, at the low end of its range so that leakage weighs most
iladder 0 t0 0.3u

* r3 held at the reference; na, nb and nbq rest at vss through their own units
vreference vref 0 0.5
xladder na nb nbq vref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* code pins from one swept word, each bit at full supply through a 1 kohm driver
vword word 0 0
bcode0 drive0 0 v=v(vdd)*(floor(v(word)+0.5)-2*floor((floor(v(word)+0.5))/2))
bcode1 drive1 0 v=v(vdd)*(floor((v(word)+0.5)/2)-2*floor((v(word)+0.5)/4))
bcode2 drive2 0 v=v(vdd)*(floor((v(word)+0.5)/4)-2*floor((v(word)+0.5)/8))
bcode3 drive3 0 v=v(vdd)*(floor((v(word)+0.5)/8)-2*floor((v(word)+0.5)/16))
rdrive0 drive0 code0 1k
rdrive1 drive1 code1 1k
rdrive2 drive2 code2 1k
rdrive3 drive3 code3 1k

xtree code0 code1 code2 code3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap vdd vss tap_tree

* next stage: the comparator's calibration switches after done and its input gate
xtapn tap vdd inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtapp tap 0 inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrefn vref 0 inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrefp vref vdd inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vtail tail 0 0.9
xinput tail inp tail tail sg13_lv_pmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u

.control
set num_threads=1
option reltol=1e-6 vntol=1e-10 abstol=1e-16
dc vword 0 15 1

* the flag trips where the tap crosses vref, so a ratio error scales the threshold in kelvin
let code = vector(16)
let ideal = 283.15 / (283.15 + 6 * code)
let ratio = v(tap) / v(t0)
let error_c = (283.15 + 6 * code) * (ideal / ratio - 1)
let tap_error_c = vecmax(abs(error_c))
let worst_code = 0
let index = 0
while index < 16
  if abs(error_c[index]) = tap_error_c
    let worst_code = index
  end
  let index = index + 1
end
print error_c
echo "tap_error_c = $&tap_error_c"
echo "worst_code = $&worst_code"
.endc

.end
