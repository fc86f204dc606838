* two levels of subcircuits, one npn at each
.subckt pair c1 c2 b e
xq1 c1 b e e npn13G2 Nx=1 selft=0  ; q1
xq2 c2
+ b e e npn13G2 Nx=1
+ selft=0
xm1 c1 c1 e e sg13_lv_nmos w=1u l=1u
.ends
.subckt core a b vss
* xq0 a b vss vss npn13G2
X674 a b vss vss npn13g2 nx=1 selft=0
xpair a b b vss pair
.ends core
.subckt comparator in out
xm1 out in 0 0 sg13_lv_nmos w=1u l=1u
.ends
