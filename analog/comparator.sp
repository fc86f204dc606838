.subckt comparator tap vref cal done comp o1p o1m pbp pbf vdd vss

* cal switch
xcalp calb cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level, minimum size
xcaln calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level, minimum size
xtapn tap calb inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives a gate only, small to keep charge injection low
xtapp tap cal inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; carries the upper taps where the nmos is weak
xrefn vref cal inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as the tap gate
xrefp vref calb inp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as the tap gate

* own bias branch
* the only gate on pbp is xcopy, so comparator edges reach q1's collector through three mirrors.
* the copy is a quarter unit with a unit's gate area, like the dac's flat copy, so their width errors cancel in the trim step
xcopy cascode pbp vdd vdd sg13_lv_pmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; quarter ptat unit, same load on pbp as one unit
xbiasn nbias nbias vss vss sg13_lv_nmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 64 um2, strong inversion
xbiasm mirror nbias vss vss sg13_lv_nmos w=2u l=32u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xbiasn, returns the whole copy
* stacked cascode, so xbiasm's drain sits at nbias. Uncascoded, with its drain at pbc, it returned
* 9% more than the copy at tt (6% at slow, 11% at fast)
xcascoden cascode cascode nbias vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small, only its vgs match matters
xcascodem pbc cascode mirror vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xcascoden
* pbc diode, four small units in series at a quarter of a ptat unit.
* not an eighth: the gate leakage of the tail and second-stage source was then a large share of the
* diode's current, and x2's swing reached pbc through it, which stopped dc sweeps at the decision
xbiasp1 diode1 pbc vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small unit, w/l of a ptat unit
xbiasp2 diode2 pbc diode1 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xbiasp1
xbiasp3 diode3 pbc diode2 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xbiasp1
xbiasp4 pbc pbc diode3 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xbiasp1

* input pair
xtail1 tailm1 pbc vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two in series, two in parallel: a ptat unit's w/l at four times the diode's current, so pair gm tracks the flat dac current over temperature
xtail2 cs pbc tailm1 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xtail1
xtail3 tailm2 pbc vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xtail1
xtail4 cs pbc tailm2 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xtail1
xinp o1m inp cs cs sg13_lv_pmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; 19 um2 for 0.7 mV sigma, 0.3 um fingers like the hysteresis fingers, bulk on cs for headroom
xinm o1p vref cs cs sg13_lv_pmos w=9.6u l=2u ng=32 ad=1.824p as=1.914p pd=21.76u ps=22.96u ; matches xinp

* loads
* self-cascoded, because a single nmos at 0.3 V drain gives a gain near 40 whatever its length
xloadm o1m o1m loadm vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wide upper half stays saturated
xloadmb loadm o1m vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 4 um2 sets matching, small gate for a fast mirror pole
xloadp o1p o1m loadp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches xloadm
xloadpb loadp o1m vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xloadmb

* hysteresis
* two pair fingers in series carry half a finger's current, which is always drawn from cs and
* steered to o1m, or to o1p while done and comp are high. steering keeps cs still at the decision and
* moves the current monotonically, so the loop through comp can only regenerate.
* xbalance feeds o1p the same current, so the idle state adds no offset
xbalance1 balance vref cs cs sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pair finger
xbalance2 o1p vref balance cs sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pair finger
xbleed1 bleed vref cs cs sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pair finger
xbleed2 hys vref bleed cs sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pair finger
xhysp hys hold o1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; nA steering, like the dac
xhysm hys holdb o1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matches xhysp
xnandp1 holdb done vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xnandp2 holdb comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xnandn1 holdb done nand vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level, stacked
xnandn2 nand comp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level, stacked
xholdp hold holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic level
xholdn hold holdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; logic level

* second stage
xsource1 source1 pbc vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two in series, half a ptat unit
xsource2 x2 pbc source1 vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xsource1
xgain x2 o1p vss vss sg13_lv_nmos w=0.4u l=3u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; w/l 0.13 at half a ptat unit, so o1p trips 10 mV to 15 mV above o1m; a larger gate on o1p slows the decision

* output inverter
xoutp comp x2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long to limit crowbar current while x2 slews
xoutn comp x2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long to limit crowbar current while x2 slews

.ends
