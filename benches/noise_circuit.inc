* core, comparator, trim dac and interface as at the top level, with a 0 v probe in the tap wire that
* the noise run refers its output to; every pin goes to a rail through 1 kohm, so the held inputs
* follow vdd in the start-up as they do at dc: code 8, trim code 32, cal and done low, clock stopped
* the deck that includes this file supplies vdd

ren vdd en 1k
rclk clk 0 1k
rc3 vdd code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rt5 vdd d_trim5 1k
rt4 d_trim4 0 1k
rt3 d_trim3 0 1k
rt2 d_trim2 0 1k
rt1 d_trim1 0 1k
rt0 d_trim0 0 1k
rcal d_cal 0 1k
rdone d_done 0 1k

xcore en code0 code1 code2 code3 tap vref pbp pbf pbf ready vdd 0 core
vprobe tap tap_in dc 0 ac 0
xcmp tap_in vref cal done comp o1p o1m pbp pbf vdd 0 comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 o1p o1m pbf vdd 0 trim_dac
xio clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done
+ trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd 0 interface

* wire loads as at the top level
cwtap tap 0 30f
cwref vref 0 30f
cwcomp comp 0 20f
cwpbf pbf 0 30f
cwpbp pbp 0 30f
cflag flag 0 50f
cdone done 0 50f
