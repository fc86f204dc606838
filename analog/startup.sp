* diode-and-switch start-up with ready detector
* the kick release and ready both sense a copy of q1's collector current, never node a's voltage
.subckt startup en pbf pbp vref ready vdd vss

* local enable inverter
xmei enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; logic, idle
xmen enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; logic, idle

* kick: a weak pull-up against a copy of q1's collector current
xmss sn pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; one ptat unit, about 0.33 ua when running
xmsn sn sn vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fold unit
xmpd kick sn vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sinks the sensed current from kick
xmu1 kick enb u1 vdd sg13_lv_pmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; 64 to 150 na over corners, release between a fifth and a half of ic1
xmu2 u1 enb u2 vdd sg13_lv_pmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; as xmu1
xmu3 u2 enb vdd vdd sg13_lv_pmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; as xmu1
xmkd kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; en low keeps the kick off
xmk pbf kick kd vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; switch
xmd kd kd vss vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; diode, limits the kick to about 1 ua; a harder kick stalls the npn model

* running: the collector current copy against a sixth of the branch current
* in the stuck state the branch current flows with the pair nearly off, so ic1 loses there
xmrs run pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; one ptat unit
xmrf rd pbf vdd vdd sg13_lv_pmos w=0.33u l=4u ad=0.11p as=0.11p pd=1.34u ps=1.34u  ; a sixth of i_f, about 0.13 ua
xmrd rd rd vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; diode for the sinks
xmrk run rd vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; ratio sink on run
xmdo run enb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; en low holds run low

* supply good: vref against vdd, set near 1.0 v
xmvg vgood vref vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; beats the sink above about 1.0 v at tt and slow
xmvs vgood rd vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; flat sink, about 0.13 ua

* ready = en and run and vgood
xmn1 rdy_n run s1 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; nand3, long l as run and vgood move slowly
xmn2 s1 vgood s2 vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; as xmn1
xmn3 s2 en vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; as xmn1
xmp1 rdy_n run vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; as xmn1
xmp2 rdy_n vgood vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; as xmn1
xmp3 rdy_n en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; as xmn1
xmo1 ready rdy_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; output inverter
xmo2 ready rdy_n vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; half the pmos, a static load only
.ends
