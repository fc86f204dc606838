* scitrip top level, all but the calibration engine
* the engine sits outside in d_cosim and talks through clk_eng, rst_n, comp_eng and the d_* inputs
.subckt scitrip en clk code0 code1 code2 code3 flag done clk_eng rst_n comp_eng d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done vdd vss

xcore en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd vss core
xcmp tap vref cal done comp o1p o1m pbp pbf vdd vss comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd vss trim_dac
xio clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd vss interface

* estimated wire loads between blocks
cwtap tap vss 30f
cwref vref vss 30f
cwcomp comp vss 20f
cwpbf pbf vss 30f
cwpbp pbp vss 30f
.ends
