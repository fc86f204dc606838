* core as in use, loop opened between the ota output and the mirror gates
* the deck that includes this file supplies vdd and vptat; en and code3 follow vdd through their pins

ren vdd en 1k
rc3 vdd code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
xdut en code0 code1 code2 code3 tap vref pbp pbf vgo ready vdd 0 core
* estimated wire loads of the core's bias ports between blocks
cwf pbf 0 30f
cwp pbp 0 30f
vprobe vgo pbf dc 0 ac 0
iprobe 0 pbf dc 0 ac 0

* next stage: the comparator and trim dac as in use, calibration switch open, code 32
ctap tap 0 20f
xcmp tap vref 0 0 comp o1p o1m pbp pbf vdd 0 comparator
xdac 0 0 0 0 0 tvdd o1p o1m pbf vdd 0 trim_dac
rtrim vdd tvdd 1k
ccomp comp 0 20f

* ptat copy into vptat, read to show the state
xprobe iprobe_n pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u
