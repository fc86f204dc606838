* core as in use with its comparator and trim dac, the code pins driven from one word
* the deck that includes this file supplies vdd, vptat and vword (0 for code 8)

ren vdd en 1k
xdut en code0 code1 code2 code3 tap vref pbp pbf vgo ready vdd 0 core
cwf pbf 0 30f
cwp pbp 0 30f
vloop vgo pbf 0

* code pins along a gray-code path from code 8 (word 0) to code 0 (word 15), each bit at full supply
* through a 1 kohm driver. One bit ramps between whole words, so a dc sweep of the word in small steps
* leads newton from code to code; a whole step of a code pin found no newton solution at tt
* (klu singular matrix in the ladder copy)
* the word's own load gives klu a matrix entry for the word's nodeset
rword word 0 1meg
bcode0 drive0 0 v=v(vdd)*pwl(v(word), 0,0, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0, 9,1, 10,1, 11,0, 12,0, 13,1, 14,1, 15,0)
bcode1 drive1 0 v=v(vdd)*pwl(v(word), 0,0, 1,0, 2,1, 3,1, 4,1, 5,1, 6,0, 7,0, 8,0, 9,0, 10,1, 11,1, 12,1, 13,1, 14,0, 15,0)
bcode2 drive2 0 v=v(vdd)*pwl(v(word), 0,0, 1,0, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1, 10,1, 11,1, 12,0, 13,0, 14,0, 15,0)
bcode3 drive3 0 v=v(vdd)*pwl(v(word), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,1, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0)
rdrive0 drive0 code0 1k
rdrive1 drive1 code1 1k
rdrive2 drive2 code2 1k
rdrive3 drive3 code3 1k

* next stage: comparator and trim dac as in use, calibration switch open, trim code 32, with the
* comparator's input held below vref so that no run crosses its decision (plain newton stopped at the
* flip in a temperature sweep at tt)
vlow low 0 0.3
xcmp low vref 0 0 comp o1p o1m pbp pbf vdd 0 comparator
xdac 0 0 0 0 0 tvdd o1p o1m pbf vdd 0 trim_dac
rtrim vdd tvdd 1k
ccomp comp 0 20f

* the tap's load in its place: the comparator's calibration switches after done and its input gate
ctap tap 0 20f
xloadtapn tap vdd inp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadtapp tap 0 inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadrefn vref 0 inp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xloadrefp vref vdd inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vtail tail 0 0.9
xloadinput tail inp tail tail sg13_lv_pmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u

* ptat copy into vptat, read for the absolute current; its current is taken off the supply's
xprobe iprobe_n pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u
