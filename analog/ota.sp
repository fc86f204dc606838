* five-transistor ota, nmos input pair
* out follows inp; in the reference inp is node b and inm is node a
.subckt ota inp inm out nbias vdd vss

* input pair
xm1 x inp tail vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; long l, weak-inversion early voltage is only 2 to 4 v here
xm2 out inm tail vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; matches xm1

* mirror load
xm3 x x vdd vdd sg13_lv_pmos w=0.45u l=4u ad=0.15p as=0.15p pd=1.58u ps=1.58u  ; same current density as the main mirror, so x sits at pbf and the systematic offset cancels
xm4 out x vdd vdd sg13_lv_pmos w=0.45u l=4u ad=0.15p as=0.15p pd=1.58u ps=1.58u  ; matches xm3

* tail, one fold unit of ptat current
xm5 tail nbias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same unit as the fold diodes, about 0.33 ua
.ends
