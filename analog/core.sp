* drawn core: reference, start-up, resistor array and tap tree
* vgo and pbf are one net in use, joined at the top level, and two pins so the loop can be opened
.subckt core en code0 code1 code2 code3 tap vref pbp pbf vgo ready vdd vss

xref en na nb nbq vref t0 vgo pbf pbp vdd vss reference
xstart en pbf pbp vref ready vdd vss startup
xres na nb nbq vref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
xtree code0 code1 code2 code3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap vdd vss tap_tree
.ends
