Operating points
================

Written by ``doc/operating_points.py`` from the ``optable`` bench of ``signoff run signoff/crossings.toml`` of 2026-12-23 (schematic, each
corner's own start-up state). Margin is Vds - Vdsat; the power-down switch xmpd is off in use.
Overdrive is Vgs - Vth as the kit's PSP model reports them.

Corner tt
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - Ids (uA)
     - Overdrive (mV)
     - Vds (V)
     - Margin (mV)
   * - xref.xma1
     - strong, saturated
     - 0.365
     - 180
     - 0.618
     - 429
   * - xref.xma2
     - strong, saturated
     - 0.365
     - 180
     - 0.618
     - 429
   * - xref.xmb1
     - strong, saturated
     - 0.365
     - 180
     - 0.618
     - 429
   * - xref.xmb2
     - strong, saturated
     - 0.365
     - 180
     - 0.618
     - 429
   * - xref.xmr
     - strong, saturated
     - 0.365
     - 180
     - 0.729
     - 540
   * - xref.xmc1
     - strong, saturated
     - 0.341
     - 173
     - 0.515
     - 329
   * - xref.xmc2
     - strong, saturated
     - 0.341
     - 173
     - 0.515
     - 329
   * - xref.xmf1
     - strong, saturated
     - 0.341
     - 173
     - 0.536
     - 350
   * - xref.xmn1c
     - moderate, saturated
     - 0.341
     - 77
     - 0.295
     - 158
   * - xref.xmn1
     - strong, saturated
     - 0.341
     - 179
     - 0.369
     - 179
   * - xref.xmo1
     - strong, saturated
     - 0.334
     - 179
     - 0.263
     - 73
   * - xref.xmo1c
     - strong, saturated
     - 0.334
     - 181
     - 0.319
     - 129
   * - xref.xmf2
     - strong, saturated
     - 0.341
     - 173
     - 0.536
     - 350
   * - xref.xmn2c
     - moderate, saturated
     - 0.341
     - 77
     - 0.295
     - 158
   * - xref.xmn2
     - strong, saturated
     - 0.341
     - 179
     - 0.369
     - 179
   * - xref.xmo2
     - strong, saturated
     - 0.334
     - 179
     - 0.262
     - 72
   * - xref.xmo2c
     - strong, saturated
     - 0.334
     - 182
     - 0.265
     - 74
   * - xref.xml
     - strong, saturated
     - 0.342
     - 173
     - 0.693
     - 508
   * - xref.xmpd
     - weak, saturated
     - 0.000
     - -367
     - 0.522
     - 413
   * - xref.xota.xm1
     - strong, saturated
     - 0.187
     - 129
     - 0.409
     - 248
   * - xref.xota.xm2
     - strong, saturated
     - 0.187
     - 129
     - 0.412
     - 251
   * - xref.xota.xm3
     - strong, saturated
     - 0.186
     - 184
     - 0.525
     - 333
   * - xref.xota.xm4
     - strong, saturated
     - 0.186
     - 184
     - 0.522
     - 330
   * - xref.xota.xm5
     - strong, saturated
     - 0.180
     - 180
     - 0.533
     - 343
   * - xref.xota.xm8
     - strong, saturated
     - 0.180
     - 127
     - 0.353
     - 193
   * - xref.xota.xm6
     - strong, saturated
     - 0.180
     - 124
     - 0.314
     - 154
   * - xref.xota.xm7
     - strong, saturated
     - 0.374
     - 127
     - 0.266
     - 104

Corner slow
-----------

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - Ids (uA)
     - Overdrive (mV)
     - Vds (V)
     - Margin (mV)
   * - xref.xma1
     - strong, saturated
     - 0.335
     - 167
     - 0.450
     - 275
   * - xref.xma2
     - strong, saturated
     - 0.335
     - 167
     - 0.450
     - 275
   * - xref.xmb1
     - strong, saturated
     - 0.335
     - 167
     - 0.450
     - 275
   * - xref.xmb2
     - strong, saturated
     - 0.335
     - 167
     - 0.450
     - 275
   * - xref.xmr
     - strong, saturated
     - 0.335
     - 167
     - 0.607
     - 432
   * - xref.xmc1
     - strong, saturated
     - 0.285
     - 152
     - 0.553
     - 387
   * - xref.xmc2
     - strong, saturated
     - 0.284
     - 152
     - 0.553
     - 387
   * - xref.xmf1
     - strong, saturated
     - 0.284
     - 152
     - 0.356
     - 191
   * - xref.xmn1c
     - moderate, saturated
     - 0.284
     - 63
     - 0.330
     - 208
   * - xref.xmn1
     - strong, saturated
     - 0.283
     - 152
     - 0.394
     - 226
   * - xref.xmo1
     - strong, saturated
     - 0.278
     - 152
     - 0.294
     - 126
   * - xref.xmo1c
     - strong, saturated
     - 0.278
     - 155
     - 0.337
     - 169
   * - xref.xmf2
     - strong, saturated
     - 0.283
     - 152
     - 0.357
     - 191
   * - xref.xmn2c
     - moderate, saturated
     - 0.283
     - 63
     - 0.330
     - 208
   * - xref.xmn2
     - strong, saturated
     - 0.283
     - 152
     - 0.394
     - 226
   * - xref.xmo2
     - strong, saturated
     - 0.278
     - 152
     - 0.293
     - 126
   * - xref.xmo2c
     - strong, saturated
     - 0.278
     - 155
     - 0.288
     - 119
   * - xref.xml
     - strong, saturated
     - 0.285
     - 152
     - 0.618
     - 452
   * - xref.xmpd
     - weak, saturated
     - 0.000
     - -432
     - 0.568
     - 471
   * - xref.xota.xm1
     - strong, saturated
     - 0.181
     - 122
     - 0.223
     - 73
   * - xref.xota.xm2
     - strong, saturated
     - 0.181
     - 122
     - 0.231
     - 81
   * - xref.xota.xm3
     - strong, saturated
     - 0.181
     - 175
     - 0.576
     - 397
   * - xref.xota.xm4
     - strong, saturated
     - 0.181
     - 175
     - 0.568
     - 389
   * - xref.xota.xm5
     - strong, saturated
     - 0.165
     - 167
     - 0.332
     - 157
   * - xref.xota.xm8
     - strong, saturated
     - 0.165
     - 114
     - 0.396
     - 250
   * - xref.xota.xm6
     - strong, saturated
     - 0.165
     - 111
     - 0.352
     - 207
   * - xref.xota.xm7
     - strong, saturated
     - 0.362
     - 118
     - 0.281
     - 133

Corner fast
-----------

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - Ids (uA)
     - Overdrive (mV)
     - Vds (V)
     - Margin (mV)
   * - xref.xma1
     - strong, saturated
     - 0.394
     - 203
     - 0.879
     - 653
   * - xref.xma2
     - strong, saturated
     - 0.394
     - 203
     - 0.879
     - 653
   * - xref.xmb1
     - strong, saturated
     - 0.394
     - 203
     - 0.881
     - 655
   * - xref.xmb2
     - strong, saturated
     - 0.394
     - 203
     - 0.881
     - 655
   * - xref.xmr
     - strong, saturated
     - 0.394
     - 203
     - 0.855
     - 629
   * - xref.xmc1
     - strong, saturated
     - 0.485
     - 230
     - 0.475
     - 234
   * - xref.xmc2
     - strong, saturated
     - 0.496
     - 233
     - 0.478
     - 235
   * - xref.xmf1
     - strong, saturated
     - 0.486
     - 230
     - 0.706
     - 465
   * - xref.xmn1c
     - strong, saturated
     - 0.486
     - 123
     - 0.251
     - 68
   * - xref.xmn1
     - strong, saturated
     - 0.486
     - 269
     - 0.362
     - 98
   * - xref.xmo1
     - strong, triode
     - 0.460
     - 269
     - 0.221
     - -44
   * - xref.xmo1c
     - strong, triode
     - 0.460
     - 272
     - 0.220
     - -47
   * - xref.xmf2
     - strong, saturated
     - 0.498
     - 233
     - 0.700
     - 458
   * - xref.xmn2c
     - strong, saturated
     - 0.497
     - 125
     - 0.254
     - 69
   * - xref.xmn2
     - strong, saturated
     - 0.497
     - 272
     - 0.366
     - 99
   * - xref.xmo2
     - strong, triode
     - 0.461
     - 272
     - 0.207
     - -60
   * - xref.xmo2c
     - strong, triode
     - 0.461
     - 294
     - 0.163
     - -116
   * - xref.xml
     - strong, saturated
     - 0.486
     - 230
     - 0.661
     - 420
   * - xref.xmpd
     - weak, saturated
     - 0.000
     - -256
     - 0.448
     - 310
   * - xref.xota.xm1
     - strong, saturated
     - 0.187
     - 155
     - 0.688
     - 488
   * - xref.xota.xm2
     - strong, saturated
     - 0.189
     - 157
     - 0.683
     - 482
   * - xref.xota.xm3
     - strong, saturated
     - 0.186
     - 198
     - 0.443
     - 220
   * - xref.xota.xm4
     - strong, saturated
     - 0.186
     - 198
     - 0.448
     - 225
   * - xref.xota.xm5
     - strong, saturated
     - 0.195
     - 203
     - 0.777
     - 551
   * - xref.xota.xm8
     - strong, saturated
     - 0.195
     - 164
     - 0.288
     - 84
   * - xref.xota.xm6
     - strong, saturated
     - 0.195
     - 161
     - 0.254
     - 51
   * - xref.xota.xm7
     - strong, triode
     - 0.376
     - 160
     - 0.189
     - -14

Corner fast_low
---------------

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - Ids (uA)
     - Overdrive (mV)
     - Vds (V)
     - Margin (mV)
   * - xref.xma1
     - strong, saturated
     - 0.394
     - 203
     - 0.639
     - 413
   * - xref.xma2
     - strong, saturated
     - 0.394
     - 203
     - 0.639
     - 413
   * - xref.xmb1
     - strong, saturated
     - 0.394
     - 203
     - 0.641
     - 415
   * - xref.xmb2
     - strong, saturated
     - 0.394
     - 203
     - 0.641
     - 415
   * - xref.xmr
     - strong, saturated
     - 0.394
     - 203
     - 0.616
     - 390
   * - xref.xmc1
     - strong, saturated
     - 0.485
     - 230
     - 0.475
     - 234
   * - xref.xmc2
     - strong, saturated
     - 0.497
     - 233
     - 0.478
     - 235
   * - xref.xmf1
     - strong, saturated
     - 0.485
     - 230
     - 0.467
     - 226
   * - xref.xmn1c
     - strong, saturated
     - 0.485
     - 123
     - 0.251
     - 67
   * - xref.xmn1
     - strong, saturated
     - 0.485
     - 269
     - 0.362
     - 98
   * - xref.xmo1
     - strong, triode
     - 0.459
     - 269
     - 0.221
     - -43
   * - xref.xmo1c
     - strong, triode
     - 0.459
     - 272
     - 0.220
     - -46
   * - xref.xmf2
     - strong, saturated
     - 0.497
     - 233
     - 0.461
     - 218
   * - xref.xmn2c
     - strong, saturated
     - 0.497
     - 125
     - 0.254
     - 69
   * - xref.xmn2
     - strong, saturated
     - 0.496
     - 272
     - 0.366
     - 99
   * - xref.xmo2
     - strong, triode
     - 0.460
     - 272
     - 0.207
     - -59
   * - xref.xmo2c
     - strong, triode
     - 0.460
     - 293
     - 0.163
     - -116
   * - xref.xml
     - strong, saturated
     - 0.485
     - 230
     - 0.422
     - 181
   * - xref.xmpd
     - weak, saturated
     - 0.000
     - -256
     - 0.448
     - 310
   * - xref.xota.xm1
     - strong, saturated
     - 0.186
     - 158
     - 0.451
     - 250
   * - xref.xota.xm2
     - strong, saturated
     - 0.189
     - 159
     - 0.445
     - 243
   * - xref.xota.xm3
     - strong, saturated
     - 0.185
     - 198
     - 0.442
     - 219
   * - xref.xota.xm4
     - strong, saturated
     - 0.185
     - 198
     - 0.448
     - 225
   * - xref.xota.xm5
     - strong, saturated
     - 0.195
     - 204
     - 0.537
     - 311
   * - xref.xota.xm8
     - strong, saturated
     - 0.195
     - 164
     - 0.288
     - 84
   * - xref.xota.xm6
     - strong, saturated
     - 0.195
     - 161
     - 0.254
     - 51
   * - xref.xota.xm7
     - strong, triode
     - 0.375
     - 160
     - 0.187
     - -16

Corner res_high_hbt_low
-----------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - Ids (uA)
     - Overdrive (mV)
     - Vds (V)
     - Margin (mV)
   * - xref.xma1
     - strong, saturated
     - 0.329
     - 170
     - 0.627
     - 443
   * - xref.xma2
     - strong, saturated
     - 0.329
     - 170
     - 0.627
     - 443
   * - xref.xmb1
     - strong, saturated
     - 0.329
     - 170
     - 0.627
     - 444
   * - xref.xmb2
     - strong, saturated
     - 0.329
     - 170
     - 0.627
     - 444
   * - xref.xmr
     - strong, saturated
     - 0.330
     - 170
     - 0.733
     - 549
   * - xref.xmc1
     - strong, saturated
     - 0.310
     - 164
     - 0.506
     - 325
   * - xref.xmc2
     - strong, saturated
     - 0.310
     - 164
     - 0.506
     - 325
   * - xref.xmf1
     - strong, saturated
     - 0.311
     - 164
     - 0.551
     - 371
   * - xref.xmn1c
     - moderate, saturated
     - 0.311
     - 72
     - 0.289
     - 154
   * - xref.xmn1
     - strong, saturated
     - 0.311
     - 170
     - 0.360
     - 175
   * - xref.xmo1
     - strong, saturated
     - 0.304
     - 170
     - 0.257
     - 72
   * - xref.xmo1c
     - strong, saturated
     - 0.304
     - 172
     - 0.316
     - 131
   * - xref.xmf2
     - strong, saturated
     - 0.311
     - 164
     - 0.551
     - 371
   * - xref.xmn2c
     - moderate, saturated
     - 0.311
     - 72
     - 0.289
     - 154
   * - xref.xmn2
     - strong, saturated
     - 0.311
     - 170
     - 0.360
     - 175
   * - xref.xmo2
     - strong, saturated
     - 0.304
     - 170
     - 0.256
     - 71
   * - xref.xmo2c
     - strong, saturated
     - 0.304
     - 173
     - 0.262
     - 76
   * - xref.xml
     - strong, saturated
     - 0.311
     - 164
     - 0.693
     - 513
   * - xref.xmpd
     - weak, saturated
     - 0.000
     - -367
     - 0.511
     - 403
   * - xref.xota.xm1
     - strong, saturated
     - 0.169
     - 121
     - 0.420
     - 263
   * - xref.xota.xm2
     - strong, saturated
     - 0.170
     - 121
     - 0.423
     - 266
   * - xref.xota.xm3
     - strong, saturated
     - 0.169
     - 173
     - 0.515
     - 329
   * - xref.xota.xm4
     - strong, saturated
     - 0.169
     - 173
     - 0.511
     - 326
   * - xref.xota.xm5
     - strong, saturated
     - 0.163
     - 170
     - 0.549
     - 365
   * - xref.xota.xm8
     - strong, saturated
     - 0.163
     - 120
     - 0.345
     - 188
   * - xref.xota.xm6
     - strong, saturated
     - 0.163
     - 117
     - 0.306
     - 150
   * - xref.xota.xm7
     - strong, saturated
     - 0.339
     - 120
     - 0.265
     - 108

Corner res_low_hbt_high
-----------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Region
     - Ids (uA)
     - Overdrive (mV)
     - Vds (V)
     - Margin (mV)
   * - xref.xma1
     - strong, saturated
     - 0.409
     - 192
     - 0.607
     - 411
   * - xref.xma2
     - strong, saturated
     - 0.409
     - 192
     - 0.607
     - 411
   * - xref.xmb1
     - strong, saturated
     - 0.409
     - 192
     - 0.608
     - 411
   * - xref.xmb2
     - strong, saturated
     - 0.409
     - 192
     - 0.608
     - 411
   * - xref.xmr
     - strong, saturated
     - 0.410
     - 192
     - 0.725
     - 528
   * - xref.xmc1
     - strong, saturated
     - 0.378
     - 184
     - 0.525
     - 334
   * - xref.xmc2
     - strong, saturated
     - 0.378
     - 184
     - 0.525
     - 334
   * - xref.xmf1
     - strong, saturated
     - 0.378
     - 184
     - 0.518
     - 327
   * - xref.xmn1c
     - moderate, saturated
     - 0.378
     - 84
     - 0.302
     - 163
   * - xref.xmn1
     - strong, saturated
     - 0.378
     - 190
     - 0.379
     - 183
   * - xref.xmo1
     - strong, saturated
     - 0.370
     - 190
     - 0.269
     - 73
   * - xref.xmo1c
     - strong, saturated
     - 0.370
     - 191
     - 0.324
     - 127
   * - xref.xmf2
     - strong, saturated
     - 0.378
     - 184
     - 0.518
     - 327
   * - xref.xmn2c
     - moderate, saturated
     - 0.378
     - 84
     - 0.302
     - 163
   * - xref.xmn2
     - strong, saturated
     - 0.378
     - 190
     - 0.379
     - 183
   * - xref.xmo2
     - strong, saturated
     - 0.370
     - 190
     - 0.268
     - 72
   * - xref.xmo2c
     - strong, saturated
     - 0.370
     - 193
     - 0.269
     - 72
   * - xref.xml
     - strong, saturated
     - 0.379
     - 184
     - 0.694
     - 502
   * - xref.xmpd
     - weak, saturated
     - 0.000
     - -367
     - 0.534
     - 426
   * - xref.xota.xm1
     - strong, saturated
     - 0.209
     - 138
     - 0.396
     - 229
   * - xref.xota.xm2
     - strong, saturated
     - 0.210
     - 138
     - 0.399
     - 233
   * - xref.xota.xm3
     - strong, saturated
     - 0.208
     - 195
     - 0.537
     - 338
   * - xref.xota.xm4
     - strong, saturated
     - 0.208
     - 195
     - 0.534
     - 335
   * - xref.xota.xm5
     - strong, saturated
     - 0.202
     - 192
     - 0.514
     - 317
   * - xref.xota.xm8
     - strong, saturated
     - 0.202
     - 136
     - 0.363
     - 198
   * - xref.xota.xm6
     - strong, saturated
     - 0.202
     - 133
     - 0.323
     - 158
   * - xref.xota.xm7
     - strong, saturated
     - 0.418
     - 136
     - 0.268
     - 101
