* clock, trim, cal and done buffers, reset and flag gates
.subckt interface clk clk_eng en ready rst_n comp comp_eng flag d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done trim0 trim1 trim2 trim3 trim4 trim5 cal done vdd vss

* clock input
xm1 clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; long l limits crowbar while a slow pin edge crosses mid-rail
xm2 clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; twice the nmos puts the trip near mid-rail
xm3 clk_eng clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum l restores a sharp edge for the engine
xm4 clk_eng clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; twice the nmos

* rst_n = en and ready
xm5 rst_b en rst_s vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long l, ready can rise slowly with the supply
xm6 rst_s ready vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm5
xm7 rst_b en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long l as the nmos, one of two in parallel
xm8 rst_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm7
xm9 rst_n rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small, drives one flop input
xm10 rst_n rst_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice the nmos

* flag = comp and done
xm11 flag_b comp flag_s vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long l, comp can move slowly at a threshold
xm12 flag_s done vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm11
xm13 flag_b comp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long l as the nmos, one of two in parallel
xm14 flag_b done vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm13
xm15 flag flag_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pin driver, a few pf in a few ns
xm16 flag flag_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice the nmos

* comp buffer towards the engine
xm49 comp_b comp vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; minimum, one gate of load on comp
xm50 comp_b comp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; twice the nmos
xm51 comp_eng comp_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; minimum, drives the bridge only
xm52 comp_eng comp_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; twice the nmos

* trim buffers
xm17 trim0_b d_trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, the engine output has sharp edges
xm18 trim0_b d_trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; twice the nmos
xm19 trim0 trim0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; drives the dac's local inverter and switch gates
xm20 trim0 trim0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice the nmos
xm21 trim1_b d_trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xm17
xm22 trim1_b d_trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm18
xm23 trim1 trim1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm19
xm24 trim1 trim1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as xm20
xm25 trim2_b d_trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xm17
xm26 trim2_b d_trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm18
xm27 trim2 trim2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm19
xm28 trim2 trim2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as xm20
xm29 trim3_b d_trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xm17
xm30 trim3_b d_trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm18
xm31 trim3 trim3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm19
xm32 trim3 trim3_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as xm20
xm33 trim4_b d_trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xm17
xm34 trim4_b d_trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm18
xm35 trim4 trim4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm19
xm36 trim4 trim4_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as xm20
xm37 trim5_b d_trim5 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xm17
xm38 trim5_b d_trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm18
xm39 trim5 trim5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm19
xm40 trim5 trim5_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as xm20

* cal buffer
xm41 cal_b d_cal vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; as xm17
xm42 cal_b d_cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as xm18
xm43 cal cal_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; drives the comparator's cal switch gates
xm44 cal cal_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice the nmos

* done buffer
xm45 done_b d_done vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; drives the larger pin stage
xm46 done_b d_done vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice the nmos
xm47 done done_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pin driver, a few pf in a few ns
xm48 done done_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice the nmos
.ends
