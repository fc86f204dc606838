* comparator and trim dac on bias stand-ins; the including deck drives vdd, pbp, pbf, vrefs and taps

* ammeters for the two blocks
vcmpmeter vdd vddcmp 0
vdacmeter vdd vdddac 0

* bias stand-ins, kit diodes fed like the core's mirrors
xpbp pbp pbp vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpbf1 pbf pbf vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpbf2 pbf pbf vdd vdd sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference and tap behind their source impedances
rref vrefs vref 1.2meg
cref vref 0 2p
rtap taps tap 0.8meg

* digital controls, 0/1 selectors scaled to the supply
vcalsel calsel 0 0
vdonesel donesel 0 {done}
bcal cal 0 v=v(vdd)*v(calsel)
bdone done 0 v=v(vdd)*v(donesel)
vsel0 sel0 0 {code - 2*floor(code/2)}
vsel1 sel1 0 {floor(code/2) - 2*floor(code/4)}
vsel2 sel2 0 {floor(code/4) - 2*floor(code/8)}
vsel3 sel3 0 {floor(code/8) - 2*floor(code/16)}
vsel4 sel4 0 {floor(code/16) - 2*floor(code/32)}
vsel5 sel5 0 {floor(code/32) - 2*floor(code/64)}
btrim0 trim0 0 v=v(vdd)*v(sel0)
btrim1 trim1 0 v=v(vdd)*v(sel1)
btrim2 trim2 0 v=v(vdd)*v(sel2)
btrim3 trim3 0 v=v(vdd)*v(sel3)
btrim4 trim4 0 v=v(vdd)*v(sel4)
btrim5 trim5 0 v=v(vdd)*v(sel5)

xcmp tap vref cal done comp o1p o1m pbp pbf vddcmp 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdddac 0 trim_dac

* next stage on comp
xloadp flagb comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadn flagb comp 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
