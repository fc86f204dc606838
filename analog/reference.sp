* banba current-mode bandgap with collector folds
* the resistors are in ladder; na, nb, nbq and vref go there
* vgo is the ota output and closes the loop on pbf one level up, where the loop bench opens it
.subckt reference en na nb nbq vref ltop vgo pbf pbp vdd vss

* main mirror, flat current into a, b and vref
* every pmos that sets the trip is the 4/16 um unit, moderate inversion at about 0.35 ua,
* so one unit's current sigma is about 0.3% and a pair's ratio about 0.4%
xma1 na pbf vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; flat unit
xma2 na pbf vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; flat unit
xmb1 nb pbf vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches xma1
xmb2 nb pbf vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches xma2
xmr vref pbf vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half the branch current into r3

* error amplifier, b on the positive input
xota nb na vgo pbf vdd vss ota

* bipolar pair, 8 and 64 units, not diode connected
* the kit draws every instance's area with 10% sigma, so the pair's ratio error falls as one over the root of the unit count
xq1_1 pbp na vss vss npn13G2 Nx=1 selft=0  ; q1, 8 units; self-heating off, it is nil at 40 na a unit
xq1_2 pbp na vss vss npn13G2 Nx=1 selft=0
xq1_3 pbp na vss vss npn13G2 Nx=1 selft=0
xq1_4 pbp na vss vss npn13G2 Nx=1 selft=0
xq1_5 pbp na vss vss npn13G2 Nx=1 selft=0
xq1_6 pbp na vss vss npn13G2 Nx=1 selft=0
xq1_7 pbp na vss vss npn13G2 Nx=1 selft=0
xq1_8 pbp na vss vss npn13G2 Nx=1 selft=0
xq2_1 c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2, 64 units, eight times q1
xq2_2 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_3 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_4 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_5 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_6 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_7 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_8 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_9 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_10 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_11 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_12 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_13 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_14 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_15 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_16 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_17 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_18 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_19 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_20 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_21 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_22 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_23 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_24 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_25 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_26 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_27 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_28 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_29 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_30 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_31 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_32 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_33 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_34 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_35 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_36 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_37 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_38 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_39 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_40 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_41 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_42 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_43 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_44 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_45 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_46 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_47 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_48 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_49 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_50 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_51 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_52 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_53 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_54 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_55 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_56 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_57 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_58 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_59 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_60 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_61 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_62 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_63 c2 nbq vss vss npn13G2 Nx=1 selft=0
xq2_64 c2 nbq vss vss npn13G2 Nx=1 selft=0

* collector diodes; q1 collector is pbp, the ptat gate
xmc1 pbp pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; ptat unit, vsg about 0.5 v leaves vbc under 0.3 v at 1.08 v
xmc2 c2 c2 vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches xmc1

* folds back into a and below r0
* cascoded, so the pmos copy sees the collector diode's drain voltage and the nmos output its diode's
xmf1 n1c pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; copies ic1
xmn1c n1c n1c n1 vss sg13_lv_nmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; cascode diode, four times wide so its lower vgs leaves the output cascode saturated
xmn1 n1 n1 vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fold diode, 16 um2 for about 1% current sigma; larger gates lower the fold loop's inner pole
xmo1 m1 n1 vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; returns ic1 to a
xmo1c na n1c m1 vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cascode
xmf2 n2c c2 vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; copies ic2
xmn2c n2c n2c n2 vss sg13_lv_nmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; cascode diode, as xmn1c
xmn2 n2 n2 vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fold diode
xmo2 m2 n2 vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; returns ic2 below r0
xmo2c nbq n2c m2 vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cascode

* ptat copy into the ladder
xml ltop pbp vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; one ptat unit, ladder top 0.68 v at 110 c

* power-down
xmpd pbf en vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; en low holds the mirror off; l = 4 um leaks 0.06 na into pbf at 110 c, 0.5 um leaked 0.36 na

* compensation
* each collector fold is a local loop with a gain near 18 and its second pole at the ptat gate (150 to 200 khz),
* so a plain capacitor on node a left it 24 degrees; a series resistor puts a zero under that pole
xrnaz1 na naz1 vss rppd w=0.5u l=40u  ; six units, about 120 kohm, zero near 250 khz
xrnaz2 naz1 naz2 vss rppd w=0.5u l=40u
xrnaz3 naz2 naz3 vss rppd w=0.5u l=40u
xrnaz4 naz3 naz4 vss rppd w=0.5u l=40u
xrnaz5 naz4 naz5 vss rppd w=0.5u l=40u
xrnaz6 naz5 naz6 vss rppd w=0.5u l=40u
xca naz6 vss cap_cmim w=60u l=60u  ; about 5.4 pf, dominant pole of the q1 fold
xcb nb vss cap_cmim w=40u l=40u  ; about 2.4 pf, main loop pole at node b
xrnqz1 nbq nqz1 vss rppd w=0.5u l=40u  ; the same zero for the q2 fold at its own node
xrnqz2 nqz1 nqz2 vss rppd w=0.5u l=40u
xrnqz3 nqz2 nqz3 vss rppd w=0.5u l=40u
xrnqz4 nqz3 nqz4 vss rppd w=0.5u l=40u
xrnqz5 nqz4 nqz5 vss rppd w=0.5u l=40u
xrnqz6 nqz5 nqz6 vss rppd w=0.5u l=40u
xcq nqz6 vss cap_cmim w=60u l=60u  ; about 5.4 pf, dominant pole of the q2 fold; 2.4 pf left it 9.7 db of gain margin at fast
xcg vdd pbf cap_cmim w=90u l=90u  ; about 12 pf, main loop dominant pole at the mirror gate, for 10 db of gain margin with node a's pole near the crossover; more slows the start-up past 100 us at slow
xcr vref vss cap_cmim w=30u l=30u  ; about 1.4 pf, holds vref against comparator kickback
.ends
