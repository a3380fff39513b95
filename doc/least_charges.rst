Least critical charges
======================

The table gives the least confirmed critical charge of each cell, flavour and corner on the receiver alone, with the INVx1 receiver as the only load and no wire. It is taken from the records of one run, ``icspark --jobs 8 run --sample full`` at commit ``e129ab1a839a6be30d1bfd7f568abb801fcf996d`` on 2026-12-20 01:37 UTC.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 8 16 10 10 10

   * - cell
     - flavour
     - corner
     - VDD (V)
     - vector
     - net
     - polarity
     - charge (fC)
   * - AOI21xp5
     - L
     - ff_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 7.986
   * - AOI21xp5
     - L
     - ff_minus10
     - 0.693
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 18.600
   * - AOI21xp5
     - L
     - ff_nominal
     - 0.77
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 23.082
   * - AOI21xp5
     - L
     - ss_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 4.783
   * - AOI21xp5
     - L
     - ss_minus10
     - 0.567
     - A1=0 A2=1 B=0
     - Y
     - n-hit
     - 6.494
   * - AOI21xp5
     - L
     - ss_nominal
     - 0.63
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 8.353
   * - AOI21xp5
     - L
     - tt_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 6.264
   * - AOI21xp5
     - L
     - tt_minus10
     - 0.63
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 11.548
   * - AOI21xp5
     - L
     - tt_nominal
     - 0.7
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 14.590
   * - AOI21xp5
     - R
     - ff_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 5.376
   * - AOI21xp5
     - R
     - ff_minus10
     - 0.693
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 15.261
   * - AOI21xp5
     - R
     - ff_nominal
     - 0.77
     - A1=0 A2=1 B=0
     - Y
     - n-hit
     - 19.632
   * - AOI21xp5
     - R
     - ss_low
     - 0.5
     - A1=0 A2=1 B=0
     - Y
     - n-hit
     - 3.460
   * - AOI21xp5
     - R
     - ss_minus10
     - 0.567
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 4.958
   * - AOI21xp5
     - R
     - ss_nominal
     - 0.63
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 6.552
   * - AOI21xp5
     - R
     - tt_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 4.293
   * - AOI21xp5
     - R
     - tt_minus10
     - 0.63
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 8.977
   * - AOI21xp5
     - R
     - tt_nominal
     - 0.7
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 11.863
   * - AOI21xp5
     - SL
     - ff_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 10.843
   * - AOI21xp5
     - SL
     - ff_minus10
     - 0.693
     - A1=0 A2=1 B=0
     - Y
     - n-hit
     - 21.479
   * - AOI21xp5
     - SL
     - ff_nominal
     - 0.77
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 25.944
   * - AOI21xp5
     - SL
     - ss_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 6.152
   * - AOI21xp5
     - SL
     - ss_minus10
     - 0.567
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 8.058
   * - AOI21xp5
     - SL
     - ss_nominal
     - 0.63
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 10.000
   * - AOI21xp5
     - SL
     - tt_low
     - 0.5
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 8.353
   * - AOI21xp5
     - SL
     - tt_minus10
     - 0.63
     - A1=0 A2=1 B=0
     - Y
     - n-hit
     - 13.824
   * - AOI21xp5
     - SL
     - tt_nominal
     - 0.7
     - A1=1 A2=0 B=0
     - noxref_8
     - n-hit
     - 17.000
   * - BUFx8
     - L
     - ff_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 22.067
   * - BUFx8
     - L
     - ff_minus10
     - 0.693
     - A=0
     - net4
     - n-hit
     - 47.399
   * - BUFx8
     - L
     - ff_nominal
     - 0.77
     - A=0
     - net4
     - n-hit
     - 56.741
   * - BUFx8
     - L
     - ss_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 13.097
   * - BUFx8
     - L
     - ss_minus10
     - 0.567
     - A=0
     - net4
     - n-hit
     - 17.465
   * - BUFx8
     - L
     - ss_nominal
     - 0.63
     - A=0
     - net4
     - n-hit
     - 21.869
   * - BUFx8
     - L
     - tt_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 17.309
   * - BUFx8
     - L
     - tt_minus10
     - 0.63
     - A=0
     - net4
     - n-hit
     - 29.961
   * - BUFx8
     - L
     - tt_nominal
     - 0.7
     - A=0
     - net4
     - n-hit
     - 36.847
   * - BUFx8
     - R
     - ff_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 15.679
   * - BUFx8
     - R
     - ff_minus10
     - 0.693
     - A=0
     - net4
     - n-hit
     - 40.315
   * - BUFx8
     - R
     - ff_nominal
     - 0.77
     - A=0
     - net4
     - n-hit
     - 50.028
   * - BUFx8
     - R
     - ss_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 9.910
   * - BUFx8
     - R
     - ss_minus10
     - 0.567
     - A=0
     - net4
     - n-hit
     - 13.824
   * - BUFx8
     - R
     - ss_nominal
     - 0.63
     - A=0
     - net4
     - n-hit
     - 17.783
   * - BUFx8
     - R
     - tt_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 12.521
   * - BUFx8
     - R
     - tt_minus10
     - 0.63
     - A=0
     - net4
     - n-hit
     - 24.362
   * - BUFx8
     - R
     - tt_nominal
     - 0.7
     - A=0
     - net4
     - n-hit
     - 31.059
   * - BUFx8
     - SL
     - ff_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 28.643
   * - BUFx8
     - SL
     - ff_minus10
     - 0.693
     - A=0
     - net4
     - n-hit
     - 53.279
   * - BUFx8
     - SL
     - ff_nominal
     - 0.77
     - A=0
     - net4
     - n-hit
     - 62.081
   * - BUFx8
     - SL
     - ss_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 16.400
   * - BUFx8
     - SL
     - ss_minus10
     - 0.567
     - A=0
     - net4
     - n-hit
     - 21.097
   * - BUFx8
     - SL
     - ss_nominal
     - 0.63
     - A=0
     - net4
     - n-hit
     - 25.483
   * - BUFx8
     - SL
     - tt_low
     - 0.5
     - A=0
     - net4
     - n-hit
     - 22.067
   * - BUFx8
     - SL
     - tt_minus10
     - 0.63
     - A=0
     - net4
     - n-hit
     - 34.911
   * - BUFx8
     - SL
     - tt_nominal
     - 0.7
     - A=0
     - net4
     - n-hit
     - 41.417
   * - INVx1
     - L
     - ff_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 15.679
   * - INVx1
     - L
     - ff_minus10
     - 0.693
     - A=0
     - Y
     - n-hit
     - 34.288
   * - INVx1
     - L
     - ff_nominal
     - 0.77
     - A=0
     - Y
     - n-hit
     - 41.046
   * - INVx1
     - L
     - ss_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 8.977
   * - INVx1
     - L
     - ss_minus10
     - 0.567
     - A=0
     - Y
     - n-hit
     - 12.079
   * - INVx1
     - L
     - ss_nominal
     - 0.63
     - A=0
     - Y
     - n-hit
     - 15.261
   * - INVx1
     - L
     - tt_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 12.079
   * - INVx1
     - L
     - tt_minus10
     - 0.63
     - A=0
     - Y
     - n-hit
     - 21.287
   * - INVx1
     - L
     - tt_nominal
     - 0.7
     - A=0
     - Y
     - n-hit
     - 26.416
   * - INVx1
     - R
     - ff_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 10.746
   * - INVx1
     - R
     - ff_minus10
     - 0.693
     - A=0
     - Y
     - n-hit
     - 28.902
   * - INVx1
     - R
     - ff_nominal
     - 0.77
     - A=0
     - Y
     - n-hit
     - 36.189
   * - INVx1
     - R
     - ss_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 6.612
   * - INVx1
     - R
     - ss_minus10
     - 0.567
     - A=0
     - Y
     - n-hit
     - 9.390
   * - INVx1
     - R
     - ss_nominal
     - 0.63
     - A=0
     - Y
     - n-hit
     - 12.188
   * - INVx1
     - R
     - tt_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 8.429
   * - INVx1
     - R
     - tt_minus10
     - 0.63
     - A=0
     - Y
     - n-hit
     - 17.154
   * - INVx1
     - R
     - tt_nominal
     - 0.7
     - A=0
     - Y
     - n-hit
     - 22.067
   * - INVx1
     - SL
     - ff_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 20.535
   * - INVx1
     - SL
     - ff_minus10
     - 0.693
     - A=0
     - Y
     - n-hit
     - 38.541
   * - INVx1
     - SL
     - ff_nominal
     - 0.77
     - A=0
     - Y
     - n-hit
     - 44.909
   * - INVx1
     - SL
     - ss_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 11.444
   * - INVx1
     - SL
     - ss_minus10
     - 0.567
     - A=0
     - Y
     - n-hit
     - 14.722
   * - INVx1
     - SL
     - ss_nominal
     - 0.63
     - A=0
     - Y
     - n-hit
     - 17.943
   * - INVx1
     - SL
     - tt_low
     - 0.5
     - A=0
     - Y
     - n-hit
     - 15.679
   * - INVx1
     - SL
     - tt_minus10
     - 0.63
     - A=0
     - Y
     - n-hit
     - 25.028
   * - INVx1
     - SL
     - tt_nominal
     - 0.7
     - A=0
     - Y
     - n-hit
     - 29.961
   * - MAJIxp5
     - L
     - ff_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 7.914
   * - MAJIxp5
     - L
     - ff_minus10
     - 0.693
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 18.433
   * - MAJIxp5
     - L
     - ff_nominal
     - 0.77
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 22.670
   * - MAJIxp5
     - L
     - ss_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 4.783
   * - MAJIxp5
     - L
     - ss_minus10
     - 0.567
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 6.494
   * - MAJIxp5
     - L
     - ss_nominal
     - 0.63
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 8.278
   * - MAJIxp5
     - L
     - tt_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 6.208
   * - MAJIxp5
     - L
     - tt_minus10
     - 0.63
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 11.444
   * - MAJIxp5
     - L
     - tt_nominal
     - 0.7
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 14.459
   * - MAJIxp5
     - R
     - ff_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 5.328
   * - MAJIxp5
     - R
     - ff_minus10
     - 0.693
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 14.989
   * - MAJIxp5
     - R
     - ff_nominal
     - 0.77
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 19.456
   * - MAJIxp5
     - R
     - ss_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 3.491
   * - MAJIxp5
     - R
     - ss_minus10
     - 0.567
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 4.958
   * - MAJIxp5
     - R
     - ss_nominal
     - 0.63
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 6.552
   * - MAJIxp5
     - R
     - tt_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 4.293
   * - MAJIxp5
     - R
     - tt_minus10
     - 0.63
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 8.896
   * - MAJIxp5
     - R
     - tt_nominal
     - 0.7
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 11.757
   * - MAJIxp5
     - SL
     - ff_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 10.746
   * - MAJIxp5
     - SL
     - ff_minus10
     - 0.693
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 21.287
   * - MAJIxp5
     - SL
     - ff_nominal
     - 0.77
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 25.482
   * - MAJIxp5
     - SL
     - ss_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 6.152
   * - MAJIxp5
     - SL
     - ss_minus10
     - 0.567
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 8.058
   * - MAJIxp5
     - SL
     - ss_nominal
     - 0.63
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 10.000
   * - MAJIxp5
     - SL
     - tt_low
     - 0.5
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 8.278
   * - MAJIxp5
     - SL
     - tt_minus10
     - 0.63
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 13.700
   * - MAJIxp5
     - SL
     - tt_nominal
     - 0.7
     - A=0 B=1 C=0
     - net9
     - n-hit
     - 16.848
   * - NAND2xp5
     - L
     - ff_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 10.554
   * - NAND2xp5
     - L
     - ff_minus10
     - 0.693
     - A=0 B=1
     - net6
     - n-hit
     - 23.081
   * - NAND2xp5
     - L
     - ff_nominal
     - 0.77
     - A=0 B=1
     - net6
     - n-hit
     - 27.630
   * - NAND2xp5
     - L
     - ss_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 6.043
   * - NAND2xp5
     - L
     - ss_minus10
     - 0.567
     - A=1 B=0
     - Y
     - n-hit
     - 8.131
   * - NAND2xp5
     - L
     - ss_nominal
     - 0.63
     - A=0 B=1
     - net6
     - n-hit
     - 10.273
   * - NAND2xp5
     - L
     - tt_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 8.131
   * - NAND2xp5
     - L
     - tt_minus10
     - 0.63
     - A=0 B=1
     - net6
     - n-hit
     - 14.330
   * - NAND2xp5
     - L
     - tt_nominal
     - 0.7
     - A=1 B=0
     - Y
     - n-hit
     - 17.623
   * - NAND2xp5
     - R
     - ff_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 7.299
   * - NAND2xp5
     - R
     - ff_minus10
     - 0.693
     - A=0 B=1
     - net6
     - n-hit
     - 19.456
   * - NAND2xp5
     - R
     - ff_nominal
     - 0.77
     - A=1 B=0
     - Y
     - n-hit
     - 24.144
   * - NAND2xp5
     - R
     - ss_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 4.491
   * - NAND2xp5
     - R
     - ss_minus10
     - 0.567
     - A=0 B=1
     - net6
     - n-hit
     - 6.321
   * - NAND2xp5
     - R
     - ss_nominal
     - 0.63
     - A=0 B=1
     - net6
     - n-hit
     - 8.278
   * - NAND2xp5
     - R
     - tt_low
     - 0.5
     - A=1 B=0
     - Y
     - n-hit
     - 5.725
   * - NAND2xp5
     - R
     - tt_minus10
     - 0.63
     - A=0 B=1
     - net6
     - n-hit
     - 11.547
   * - NAND2xp5
     - R
     - tt_nominal
     - 0.7
     - A=0 B=1
     - net6
     - n-hit
     - 14.855
   * - NAND2xp5
     - SL
     - ff_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 13.823
   * - NAND2xp5
     - SL
     - ff_minus10
     - 0.693
     - A=1 B=1
     - Y
     - p-hit
     - 25.712
   * - NAND2xp5
     - SL
     - ff_nominal
     - 0.77
     - A=1 B=1
     - Y
     - p-hit
     - 29.960
   * - NAND2xp5
     - SL
     - ss_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 7.704
   * - NAND2xp5
     - SL
     - ss_minus10
     - 0.567
     - A=1 B=0
     - Y
     - n-hit
     - 9.910
   * - NAND2xp5
     - SL
     - ss_nominal
     - 0.63
     - A=0 B=1
     - net6
     - n-hit
     - 12.078
   * - NAND2xp5
     - SL
     - tt_low
     - 0.5
     - A=0 B=1
     - net6
     - n-hit
     - 10.554
   * - NAND2xp5
     - SL
     - tt_minus10
     - 0.63
     - A=0 B=1
     - net6
     - n-hit
     - 16.848
   * - NAND2xp5
     - SL
     - tt_nominal
     - 0.7
     - A=0 B=1
     - net6
     - n-hit
     - 19.988
   * - XOR2xp5
     - L
     - ff_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 8.058
   * - XOR2xp5
     - L
     - ff_minus10
     - 0.693
     - A=1 B=0
     - Y
     - n-hit
     - 18.600
   * - XOR2xp5
     - L
     - ff_nominal
     - 0.77
     - A=1 B=0
     - Y
     - n-hit
     - 23.082
   * - XOR2xp5
     - L
     - ss_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 4.826
   * - XOR2xp5
     - L
     - ss_minus10
     - 0.567
     - A=0 B=1
     - noxref_8
     - n-hit
     - 6.552
   * - XOR2xp5
     - L
     - ss_nominal
     - 0.63
     - A=1 B=0
     - Y
     - n-hit
     - 8.354
   * - XOR2xp5
     - L
     - tt_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 6.321
   * - XOR2xp5
     - L
     - tt_minus10
     - 0.63
     - A=0 B=1
     - noxref_8
     - n-hit
     - 11.548
   * - XOR2xp5
     - L
     - tt_nominal
     - 0.7
     - A=0 B=1
     - noxref_8
     - n-hit
     - 14.722
   * - XOR2xp5
     - R
     - ff_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 5.425
   * - XOR2xp5
     - R
     - ff_minus10
     - 0.693
     - A=0 B=1
     - noxref_8
     - n-hit
     - 15.261
   * - XOR2xp5
     - R
     - ff_nominal
     - 0.77
     - A=0 B=1
     - noxref_8
     - n-hit
     - 19.809
   * - XOR2xp5
     - R
     - ss_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 3.523
   * - XOR2xp5
     - R
     - ss_minus10
     - 0.567
     - A=0 B=1
     - noxref_8
     - n-hit
     - 5.003
   * - XOR2xp5
     - R
     - ss_nominal
     - 0.63
     - A=0 B=1
     - noxref_8
     - n-hit
     - 6.611
   * - XOR2xp5
     - R
     - tt_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 4.371
   * - XOR2xp5
     - R
     - tt_minus10
     - 0.63
     - A=0 B=1
     - noxref_8
     - n-hit
     - 9.058
   * - XOR2xp5
     - R
     - tt_nominal
     - 0.7
     - A=0 B=1
     - noxref_8
     - n-hit
     - 11.970
   * - XOR2xp5
     - SL
     - ff_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 10.843
   * - XOR2xp5
     - SL
     - ff_minus10
     - 0.693
     - A=0 B=1
     - noxref_8
     - n-hit
     - 21.673
   * - XOR2xp5
     - SL
     - ff_nominal
     - 0.77
     - A=0 B=1
     - noxref_8
     - n-hit
     - 25.945
   * - XOR2xp5
     - SL
     - ss_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 6.208
   * - XOR2xp5
     - SL
     - ss_minus10
     - 0.567
     - A=0 B=1
     - noxref_8
     - n-hit
     - 8.131
   * - XOR2xp5
     - SL
     - ss_nominal
     - 0.63
     - A=1 B=0
     - Y
     - n-hit
     - 10.000
   * - XOR2xp5
     - SL
     - tt_low
     - 0.5
     - A=0 B=1
     - noxref_8
     - n-hit
     - 8.429
   * - XOR2xp5
     - SL
     - tt_minus10
     - 0.63
     - A=0 B=1
     - noxref_8
     - n-hit
     - 13.948
   * - XOR2xp5
     - SL
     - tt_nominal
     - 0.7
     - A=0 B=1
     - noxref_8
     - n-hit
     - 17.000

This page is generated by ``icspark least`` from ``build/qcrit/qcrit.csv`` and ``build/qcrit/run.json``.
