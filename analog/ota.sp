* five-transistor ota, nmos input pair
* out follows inp; in the reference inp is node b and inm is node a
.subckt ota inp inm out pbf vdd vss

* input pair
xm1 x inp tail vss sg13_lv_nmos w=4u l=64u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 256 um2 for about 0.34 mV of pair offset sigma; w/l of 1/16 keeps vgs high, so the pair stays out of triode at 0 c and 1.08 v
xm2 out inm tail vss sg13_lv_nmos w=4u l=64u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches xm1

* mirror load
xm3 x x vdd vdd sg13_lv_pmos w=4u l=32u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half a flat unit at half its current, so x sits at pbf and the systematic offset cancels
xm4 out x vdd vdd sg13_lv_pmos w=4u l=32u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches xm3

* gate-leakage balance
* at 110 c the pmos gates on pbf tunnel about 1.6 na into it, which the ota sinks by unbalancing its
* pair (0.9 mV between a and b at fast); a gate on x passes part of that current through the mirror.
* 160 um2 here cancelled it, but its capacitance on the mirror pole put the start-up at slow at 100 us,
* so one unit cancels about 60% of it for 2.6 us more
xmx1 vdd x vdd vdd sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; unit, source and drain on vdd

* tail from a flat copy
* the tail follows the mirror gate it drives, so it can never outgrow its own load;
* the stacked diodes hold the copy's drain near the loads' so its current matches theirs
xm5 ntc pbf vdd vdd sg13_lv_pmos w=4u l=32u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half a flat unit
xm8 ntc ntc nt vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; level diode
xm6 nt nt vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; tail diode
* the tail is two copies of the diode: a single 2/16 device ran 4% under and 9% over twice the diode's
* current from fast to slow, which moved x up to 8 mV off pbf and the pair's drains with it
xm7a tail nt vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copy of the diode
xm7b tail nt vss vss sg13_lv_nmos w=1u l=16u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copy of the diode, one flat unit's current in all
.ends
