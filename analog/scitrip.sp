* scitrip top level, all but the calibration engine
* the engine sits outside in d_cosim and talks through clk_eng, rst_n, comp_eng and the d_* inputs
.subckt scitrip en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd vss

xcore en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd vss core
xcmp tap vref cal done comp o1p o1m pbp pbf vdd vss comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd vss trim_dac
xio clk clk_eng en ready rst_n comp flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd vss interface

* comparator output buffer towards the engine
xcb comp_b comp vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; buffer into the engine bridge, minimum
xcc comp_b comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; twice the nmos
xcd comp_eng comp_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; minimum, drives the bridge only
xce comp_eng comp_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; twice the nmos

* estimated wire loads between blocks
cwtap tap vss 30f
cwref vref vss 30f
cwcomp comp vss 20f
.ends
