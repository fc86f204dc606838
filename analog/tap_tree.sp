.subckt tap_tree code0 code1 code2 code3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap vdd vss

* complements
xmpi0 code0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice the nmos width for even edges, static load only
xmni0 code0_b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum size, static gate load only
xmpi1 code1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice the nmos width for even edges, static load only
xmni1 code1_b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum size, static gate load only
xmpi2 code2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice the nmos width for even edges, static load only
xmni2 code2_b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum size, static gate load only
xmpi3 code3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice the nmos width for even edges, static load only
xmni3 code3_b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum size, static gate load only

* switches
* the pmos halves are thick-oxide devices: at 110 c a minimum lv pmos leaks about 4 pa from each
* source and drain into the n-well's edge under the gate, 60 of them moved the tap by 144 uV at fast,
* and the hv pmos leaks about 0.26 pa a junction

* level 1, code0
xmn1_0a t0 code0_b n1_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_0a t0 code0 n1_0 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_0b t1 code0 n1_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_0b t1 code0_b n1_0 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_1a t2 code0_b n1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_1a t2 code0 n1_1 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_1b t3 code0 n1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_1b t3 code0_b n1_1 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_2a t4 code0_b n1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_2a t4 code0 n1_2 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_2b t5 code0 n1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_2b t5 code0_b n1_2 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_3a t6 code0_b n1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_3a t6 code0 n1_3 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_3b t7 code0 n1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_3b t7 code0_b n1_3 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_4a t8 code0_b n1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_4a t8 code0 n1_4 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_4b t9 code0 n1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_4b t9 code0_b n1_4 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_5a t10 code0_b n1_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_5a t10 code0 n1_5 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_5b t11 code0 n1_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_5b t11 code0_b n1_5 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_6a t12 code0_b n1_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_6a t12 code0 n1_6 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_6b t13 code0 n1_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_6b t13 code0_b n1_6 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_7a t14 code0_b n1_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_7a t14 code0 n1_7 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn1_7b t15 code0 n1_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp1_7b t15 code0_b n1_7 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage

* level 2, code1
xmn2_0a n1_0 code1_b n2_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_0a n1_0 code1 n2_0 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_0b n1_1 code1 n2_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_0b n1_1 code1_b n2_0 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_1a n1_2 code1_b n2_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_1a n1_2 code1 n2_1 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_1b n1_3 code1 n2_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_1b n1_3 code1_b n2_1 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_2a n1_4 code1_b n2_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_2a n1_4 code1 n2_2 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_2b n1_5 code1 n2_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_2b n1_5 code1_b n2_2 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_3a n1_6 code1_b n2_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_3a n1_6 code1 n2_3 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn2_3b n1_7 code1 n2_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp2_3b n1_7 code1_b n2_3 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage

* level 3, code2
xmn3_0a n2_0 code2_b n3_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp3_0a n2_0 code2 n3_0 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn3_0b n2_1 code2 n3_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp3_0b n2_1 code2_b n3_0 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn3_1a n2_2 code2_b n3_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp3_1a n2_2 code2 n3_1 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn3_1b n2_3 code2 n3_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp3_1b n2_3 code2_b n3_1 vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage

* level 4, code3
xmn4_0a n3_0 code3_b tap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp4_0a n3_0 code3 tap vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage
xmn4_0b n3_1 code3 tap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum area, least leakage into the tap
xmp4_0b n3_1 code3_b tap vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the kit's smallest hv pmos, least junction leakage

.ends tap_tree
