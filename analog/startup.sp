* start-up window on the ptat current, kick, bounded reset and ready
* the window has its own reference, a current from vdd through rhigh, so neither dead nor saturated loop can fool it
.subckt startup en pbf pbp vref ready vdd vss

* local enable inverter
xmei enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; logic, idle
xmen enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; logic, idle

* window reference, about 0.25 ua at 1.2 v
xmrs rtop enb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; en switch
xrw1 rtop rw1 vss rhigh w=0.5u l=150u  ; 8 of 3.3 mohm in all
xrw2 rw1 rw2 vss rhigh w=0.5u l=150u
xrw3 rw2 rw3 vss rhigh w=0.5u l=150u
xrw4 rw3 rw4 vss rhigh w=0.5u l=150u
xrw5 rw4 rw5 vss rhigh w=0.5u l=150u
xrw6 rw5 rw6 vss rhigh w=0.5u l=150u
xrw7 rw6 rw7 vss rhigh w=0.5u l=150u
xrw8 rw7 nref vss rhigh w=0.5u l=150u
xmref nref nref vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; reference diode

* low edge: one ptat unit against half the reference, about 0.12 ua
xmlc lo pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; ptat unit
xmls lo nref vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; half the diode's w/l

* high edge: a quarter ptat unit against twice the reference, about 2 ua of ptat current
xmhc hi pbp vdd vdd sg13_lv_pmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; quarter unit
xmhs hi nref vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice the diode
xmhd hi enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; en low clears the high verdict, so en rising brings no stale reset

* flat copy: the kick pauses well before the mirror reaches its final current, because
* nodes a and b lag the mirror by several us and a kick held until q1 conducts overshoots into saturation
xmfc fl pbf vdd vdd sg13_lv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; half a flat unit against half the reference, so the kick stops early enough that q1 stays out of saturation
xmfs fl nref vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; half the reference

* kick on the low edge only: kick = en and not lo and not fl
xmkp1 kick lo k1 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nor3, long l as lo and fl move slowly
xmkp2 k1 enb k2 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nor3
xmkp3 k2 fl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nor3
xmkn1 kick lo vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; nor3
xmkn2 kick enb vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; nor3
xmkn3 kick fl vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; nor3
* two long switches in series: at 110 c one short switch leaks a few na out of pbf, which the ota
* must supply, and that moved nodes a and b 1.6 mV apart
xmk pbf kick kk vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; switch
xmk2 kk kick kd vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; switch
xmd kd nref vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; the reference current, about 0.25 ua, so the kick stays below the loop's own drive
* the middle node goes to vdd while the kick is off, so the switch at pbf sees a negative vgs and no drain to pull
xmkt kk kick vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; t-switch pull-up

* en low presets the verdicts: lo low, flo and fhi at vdd, so en rising finds no stale verdict
xmlz lo enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; preset
xmfz flo en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; preset
xmhz fhi en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; preset

* verdict filters
* each verdict moves 2 pf with about 30 na from the reference, about 30 us either way,
* longer than the loop's recovery from a supply step
xmpr pref nref vss vss sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; about an eighth of the reference
xmpd2 pref pref vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; same size as the filter sources, so each copies its 30 na

xflu fl1 pref vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; filter source
xflp flo lo fl1 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; lo low charges flo
xfln flo lo fl2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; lo high discharges flo
xfld fl2 nref vss vss sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; filter sink
xflc vdd flo cap_cmim w=36u l=36u  ; about 2 pf to vdd, so flo starts at vdd and lo counts as bad until it is proven
xfli1 lof flo vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; restores the edge
xfli2 lof flo vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; restores the edge

xfhu fh1 pref vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; filter source
xfhp fhi hi fh1 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; hi low charges fhi
xfhn fhi hi fh2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; hi high discharges fhi
xfhd fh2 nref vss vss sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; filter sink
xfhc vdd fhi cap_cmim w=36u l=36u  ; to vdd, so hif starts low and no reset comes at power-up
xfhi1 hif fhi vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; restores the edge
xfhi2 hif fhi vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; restores the edge

* bounded reset on the high edge: rst_b = not (en and hif)
* the reset kills the ptat current at once, so it lasts one filter time and the loop restarts from dead
xmrn1 rst_b hif rn1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand
xmrn2 rn1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand
xmrp1 rst_b hif vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand
xmrp2 rst_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand
xmrf pbf rst_b vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; pulls the mirror gate to vdd, about 1.8 ua at slow beats the kick and the ota; long l as xmpd
xmrq pbp rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; pulls the ptat gate to vdd

* supply good: 8/17 of vdd against vref, so it trips near 1.0 v at every corner
* rhigh units as in the window reference; only their ratio counts
xmdt dtop enb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; en switch
xrd1 dtop rd1 vss rhigh w=0.5u l=150u  ; 17 units, about 7 mohm
xrd2 rd1 rd2 vss rhigh w=0.5u l=150u
xrd3 rd2 rd3 vss rhigh w=0.5u l=150u
xrd4 rd3 rd4 vss rhigh w=0.5u l=150u
xrd5 rd4 rd5 vss rhigh w=0.5u l=150u
xrd6 rd5 rd6 vss rhigh w=0.5u l=150u
xrd7 rd6 rd7 vss rhigh w=0.5u l=150u
xrd8 rd7 rd8 vss rhigh w=0.5u l=150u
xrd9 rd8 dv vss rhigh w=0.5u l=150u
xrd10 dv rd10 vss rhigh w=0.5u l=150u  ; dv is 8 units above vss
xrd11 rd10 rd11 vss rhigh w=0.5u l=150u
xrd12 rd11 rd12 vss rhigh w=0.5u l=150u
xrd13 rd12 rd13 vss rhigh w=0.5u l=150u
xrd14 rd13 rd14 vss rhigh w=0.5u l=150u
xrd15 rd14 rd15 vss rhigh w=0.5u l=150u
xrd16 rd15 rd16 vss rhigh w=0.5u l=150u
xrd17 rd16 vss vss rhigh w=0.5u l=150u
xmvt vt pref vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; 30 na tail
xmv1 vd dv vt vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pmos pair for the low input level
xmv2 vo vref vt vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pair
xmv3 vd vd vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; load diode
xmv4 vo vd vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; load
xmv5 vob vo vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; restores the edge
xmv6 vob vo vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; restores the edge
xmv7 vgood vob vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; restores the edge
xmv8 vgood vob vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; restores the edge

* vgood counts once it has held for about 30 us: on a ramp vref lags the supply, and the
* divider test chatters while vref catches up
xvgs fvg vgood fvs vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; vgood high discharges fvg
xvgd fvs nref vss vss sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; filter sink, about 30 na
xvgp fvg vgood vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; vgood low resets the filter at once
xvgc vdd fvg cap_cmim w=36u l=36u  ; about 2 pf
xvgi1 vgf fvg vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; restores the edge
xvgi2 vgf fvg vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; restores the edge

* headroom: below about 0.75 v vref follows vdd down and passes the divider test, so the
* mirror must also see vdd - vref above a pmos threshold
xmgh vhead vref vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; on when vdd - vref exceeds about 0.45 v
xmgs vhead nref vss vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; half the reference current

* ready = en and vgf and vhead and lof and not hif
xmn1 rdy_n en s1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5, long l as the inputs move slowly
xmn2 s1 vgf s2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmn3 s2 lof s3 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmn4 s3 fhi s4 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5, fhi is hif inverted
xmn5 s4 vhead vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmp1 rdy_n en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmp2 rdy_n vgf vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmp3 rdy_n lof vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmp4 rdy_n fhi vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmp5 rdy_n vhead vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand5
xmo1 ready rdy_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; output inverter
xmo2 ready rdy_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; output inverter
.ends
