* banba current-mode bandgap with collector folds
* the resistors are in ladder; na, nb, nbq and vref go there
* vgo is the ota output and closes the loop on pbf one level up, where the loop bench opens it
.subckt reference en na nb nbq vref ltop vgo pbf pbp vdd vss

* main mirror, flat current i_f into a, b and vref
xma na pbf vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; unit flat mirror, long l for matching, sd >= 0.4 v at 1.08 v
xmb nb pbf vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; matches xma
xmr vref pbf vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; half of i_f into r3

* error amplifier, b on the positive input
xota nb na vgo n1 vdd vss ota

* bipolar pair, 2 and 16 units, not diode connected
xq1a pbp na vss vss npn13G2 Nx=1 selft=0  ; q1, unit 1 of 2; self-heating off, it is nil at 0.17 ua a unit
xq1b pbp na vss vss npn13G2 Nx=1 selft=0  ; q1, unit 2 of 2
xq2a c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2, unit 1 of 16
xq2b c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2c c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2d c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2e c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2f c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2g c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2h c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2i c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2j c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2k c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2l c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2m c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2n c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2o c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2 unit
xq2p c2 nbq vss vss npn13G2 Nx=1 selft=0  ; q2, unit 16 of 16

* collector diodes; q1 collector is pbp, the ptat gate
xmc1 pbp pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; ptat unit, vsg leaves vbc under 0.3 v at 1.08 v
xmc2 c2 c2 vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; matches xmc1

* folds back into a and below r0
* cascoded so both sides sit at one vgs, because the nmos loses about 15% to dibl over 0.3 v of drain
xmf1 n1c pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copies ic1
xmn1c n1c n1c n1 vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cascode diode, fold unit
xmn1 n1 n1 vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fold unit, also biases the ota tail
xmo1 m1 n1 vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; returns ic1 to a
xmo1c na n1c m1 vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cascode, holds xmo1 at the diode side's drain voltage
xmf2 n2c c2 vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copies ic2
xmn2c n2c n2c n2 vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cascode diode
xmn2 n2 n2 vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fold unit
xmo2 m2 n2 vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; returns ic2 below r0
xmo2c nbq n2c m2 vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cascode

* ptat copy into the ladder
xml ltop pbp vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; one ptat unit, ladder top 0.68 v at 110 c

* power-down
xmpd pbf en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; en low holds the mirror off

* compensation and filters
xcg vdd pbf vdd vdd sg13_lv_pmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; dominant pole at pbf, about 1.3 pf
xcr vref vss cap_cmim w=30u l=30u  ; about 1.4 pf, holds vref against comparator kickback
xca na vss cap_cmim w=20u l=20u  ; about 0.6 pf, the node pole dominates the fold loop through q1
xcb nb vss cap_cmim w=20u l=20u  ; matches a, keeps the main loop symmetric
.ends
