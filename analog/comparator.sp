.subckt comparator tap vref cal done comp o1p o1m pbp pbf vdd vss

* cal switch
xcalp calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level, minimum size
xcaln calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level, minimum size
xtapn tap calb inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives a gate only, small to keep charge injection low
xtapp tap cal inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; carries the upper taps where the nmos is weak
xrefn vref cal inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as the tap gate
xrefp vref calb inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as the tap gate

* bias filter
* the second stage's edge kicks the ptat gate, which is q1's collector in the core; an rc keeps it out
xbiasr pbp vss pbpf vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; pmos held on as a resistor of a few hundred kohm
xbiasc vdd pbpf vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; about 1.3 pf to vdd, as the gate reference is vdd

* input pair
xtail cs pbpf vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one ptat unit, so pair gm tracks the flat dac current over temperature
xinp o1m inp cs cs sg13_lv_pmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 19 um2 for 0.7 mV sigma, 0.3 um fingers like xbleed, bulk on cs for headroom
xinm o1p vref cs cs sg13_lv_pmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; matches xinp

* loads
* self-cascoded, because a single nmos at 0.3 V drain gives a gain near 40 whatever its length
xloadm o1m o1m loadm vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wide upper half stays saturated
xloadmb loadm o1m vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 4 um2 sets matching, small gate for a fast mirror pole
xloadp o1p o1m loadp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xloadm
xloadpb loadp o1m vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xloadmb

* hysteresis
* xbleed is one finger of the pair geometry on the xinm gate, so its current stays 1/32 of a pair device
* and the shift in mV holds over corners. It is switched at its source, because a switch to o1p fed from
* the other side drains o1p half way through a transition and can hold comp at mid-rail.
xhysswitch hys holdb cs cs sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; switch, nA current
xbleed o1p vref hys cs sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one pair finger
xhyskeep hys holdb o1p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle source node, carries no current
xnandp1 holdb done vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xnandp2 holdb comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xnandn1 holdb done nand vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level, stacked
xnandn2 nand comp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level, stacked

* second stage
xsource x2 pbpf vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one ptat unit
xgain x2 o1p vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small gate keeps o1p fast, its imbalance refers to under 0.3 mV at the input

* output inverter
xoutp comp x2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long to limit crowbar current while x2 slews
xoutn comp x2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long to limit crowbar current while x2 slews

.ends
