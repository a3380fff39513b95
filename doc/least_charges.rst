Least critical charges
======================

The table gives the least confirmed critical charge of each cell, flavour and corner on the receiver alone, with the INVx1 receiver as the only load and no wire, once for n-hits and once for p-hits. It is taken from the records of one run, ``icspark --jobs 3 run --sample full`` at commit ``87df1a312057be5619a2fcf671e0adb73e3d32fb`` on 2026-12-21 01:05 UTC.

The strike is a double-exponential current that starts 50 ps into the transient, with a rise time constant of 50 ps and a fall time constant of 164 ps.

Each net is struck at each vector in the polarity of its state, as an n-hit where it is high and as a p-hit where it is low, so a polarity's least charge is taken over the points of the coverage where the net has that state. The coverage names the nets and vectors that the run struck in the cell, flavour and corner. It is every net at every vector, Y at every vector, or Y with the other nets and the vectors at which they were struck.

.. list-table::
   :header-rows: 1
   :widths: 10 6 10 6 18 7 10 7 7 10 7

   * - cell
     - flavour
     - corner
     - VDD (V)
     - coverage
     - n-hit (fC)
     - n-hit vector
     - n-hit net
     - p-hit (fC)
     - p-hit vector
     - p-hit net
   * - AOI21xp5
     - L
     - ff_low
     - 0.5
     - every net at every vector
     - 7.986
     - A1=1 A2=0 B=0
     - noxref_8
     - 11.547
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - ff_minus10
     - 0.693
     - every net at every vector
     - 18.600
     - A1=1 A2=0 B=0
     - noxref_8
     - 23.501
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - ff_nominal
     - 0.77
     - every net at every vector
     - 23.082
     - A1=1 A2=0 B=0
     - noxref_8
     - 27.880
     - A1=1 A2=1 B=0
     - Y
   * - AOI21xp5
     - L
     - ss_low
     - 0.5
     - every net at every vector
     - 4.783
     - A1=1 A2=0 B=0
     - noxref_8
     - 7.104
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - ss_minus10
     - 0.567
     - every net at every vector
     - 6.494
     - A1=0 A2=1 B=0
     - Y
     - 9.560
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - ss_nominal
     - 0.63
     - every net at every vector
     - 8.353
     - A1=1 A2=0 B=0
     - noxref_8
     - 11.970
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - tt_low
     - 0.5
     - every net at every vector
     - 6.264
     - A1=1 A2=0 B=0
     - noxref_8
     - 9.140
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - tt_minus10
     - 0.63
     - every net at every vector
     - 11.548
     - A1=1 A2=0 B=0
     - noxref_8
     - 15.538
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - L
     - tt_nominal
     - 0.7
     - every net at every vector
     - 14.590
     - A1=1 A2=0 B=0
     - noxref_8
     - 19.109
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - ff_low
     - 0.5
     - every net at every vector
     - 5.376
     - A1=1 A2=0 B=0
     - noxref_8
     - 7.635
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - ff_minus10
     - 0.693
     - every net at every vector
     - 15.261
     - A1=1 A2=0 B=0
     - noxref_8
     - 19.988
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - ff_nominal
     - 0.77
     - every net at every vector
     - 19.632
     - A1=0 A2=1 B=0
     - Y
     - 24.803
     - A1=1 A2=1 B=0
     - Y
   * - AOI21xp5
     - R
     - ss_low
     - 0.5
     - every net at every vector
     - 3.460
     - A1=0 A2=1 B=0
     - Y
     - 4.783
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - ss_minus10
     - 0.567
     - every net at every vector
     - 4.958
     - A1=1 A2=0 B=0
     - noxref_8
     - 7.105
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - ss_nominal
     - 0.63
     - every net at every vector
     - 6.552
     - A1=1 A2=0 B=0
     - noxref_8
     - 9.474
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - tt_low
     - 0.5
     - every net at every vector
     - 4.293
     - A1=1 A2=0 B=0
     - noxref_8
     - 6.043
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - tt_minus10
     - 0.63
     - every net at every vector
     - 8.977
     - A1=1 A2=0 B=0
     - noxref_8
     - 12.409
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - R
     - tt_nominal
     - 0.7
     - every net at every vector
     - 11.863
     - A1=1 A2=0 B=0
     - noxref_8
     - 16.107
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - ff_low
     - 0.5
     - every net at every vector
     - 10.843
     - A1=1 A2=0 B=0
     - noxref_8
     - 14.590
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - ff_minus10
     - 0.693
     - every net at every vector
     - 21.479
     - A1=0 A2=1 B=0
     - Y
     - 25.712
     - A1=1 A2=1 B=0
     - Y
   * - AOI21xp5
     - SL
     - ff_nominal
     - 0.77
     - every net at every vector
     - 25.944
     - A1=1 A2=0 B=0
     - noxref_8
     - 29.960
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - ss_low
     - 0.5
     - every net at every vector
     - 6.152
     - A1=1 A2=0 B=0
     - noxref_8
     - 8.977
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - ss_minus10
     - 0.567
     - every net at every vector
     - 8.058
     - A1=1 A2=0 B=0
     - noxref_8
     - 11.444
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - ss_nominal
     - 0.63
     - every net at every vector
     - 10.000
     - A1=1 A2=0 B=0
     - noxref_8
     - 13.699
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - tt_low
     - 0.5
     - every net at every vector
     - 8.353
     - A1=1 A2=0 B=0
     - noxref_8
     - 11.652
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - tt_minus10
     - 0.63
     - every net at every vector
     - 13.824
     - A1=0 A2=1 B=0
     - Y
     - 17.782
     - A1=1 A2=1 B=0
     - noxref_6
   * - AOI21xp5
     - SL
     - tt_nominal
     - 0.7
     - every net at every vector
     - 17.000
     - A1=1 A2=0 B=0
     - noxref_8
     - 21.096
     - A1=1 A2=1 B=0
     - noxref_6
   * - BUFx8
     - L
     - ff_low
     - 0.5
     - every net at every vector
     - 22.067
     - A=0
     - net4
     - 29.163
     - A=1
     - net4
   * - BUFx8
     - L
     - ff_minus10
     - 0.693
     - every net at every vector
     - 47.399
     - A=0
     - net4
     - 55.231
     - A=1
     - net4
   * - BUFx8
     - L
     - ff_nominal
     - 0.77
     - every net at every vector
     - 56.741
     - A=0
     - net4
     - 63.779
     - A=1
     - net4
   * - BUFx8
     - L
     - ss_low
     - 0.5
     - every net at every vector
     - 13.097
     - A=0
     - net4
     - 18.105
     - A=1
     - net4
   * - BUFx8
     - L
     - ss_minus10
     - 0.567
     - every net at every vector
     - 17.465
     - A=0
     - net4
     - 23.713
     - A=1
     - net4
   * - BUFx8
     - L
     - ss_nominal
     - 0.63
     - every net at every vector
     - 21.869
     - A=0
     - net4
     - 28.902
     - A=1
     - net4
   * - BUFx8
     - L
     - tt_low
     - 0.5
     - every net at every vector
     - 17.309
     - A=0
     - net4
     - 23.082
     - A=1
     - net4
   * - BUFx8
     - L
     - tt_minus10
     - 0.63
     - every net at every vector
     - 29.961
     - A=0
     - net4
     - 37.180
     - A=1
     - net4
   * - BUFx8
     - L
     - tt_nominal
     - 0.7
     - every net at every vector
     - 36.847
     - A=0
     - net4
     - 44.507
     - A=1
     - net4
   * - BUFx8
     - R
     - ff_low
     - 0.5
     - every net at every vector
     - 15.679
     - A=0
     - net4
     - 20.908
     - A=1
     - net4
   * - BUFx8
     - R
     - ff_minus10
     - 0.693
     - every net at every vector
     - 40.315
     - A=0
     - net4
     - 48.260
     - A=1
     - net4
   * - BUFx8
     - R
     - ff_nominal
     - 0.77
     - every net at every vector
     - 50.028
     - A=0
     - net4
     - 58.293
     - A=1
     - net4
   * - BUFx8
     - R
     - ss_low
     - 0.5
     - every net at every vector
     - 9.910
     - A=0
     - net4
     - 13.097
     - A=1
     - net4
   * - BUFx8
     - R
     - ss_minus10
     - 0.567
     - every net at every vector
     - 13.824
     - A=0
     - net4
     - 18.601
     - A=1
     - net4
   * - BUFx8
     - R
     - ss_nominal
     - 0.63
     - every net at every vector
     - 17.783
     - A=0
     - net4
     - 23.928
     - A=1
     - net4
   * - BUFx8
     - R
     - tt_low
     - 0.5
     - every net at every vector
     - 12.521
     - A=0
     - net4
     - 16.548
     - A=1
     - net4
   * - BUFx8
     - R
     - tt_minus10
     - 0.63
     - every net at every vector
     - 24.362
     - A=0
     - net4
     - 31.059
     - A=1
     - net4
   * - BUFx8
     - R
     - tt_nominal
     - 0.7
     - every net at every vector
     - 31.059
     - A=0
     - net4
     - 38.542
     - A=1
     - net4
   * - BUFx8
     - SL
     - ff_low
     - 0.5
     - every net at every vector
     - 28.643
     - A=0
     - net4
     - 35.866
     - A=1
     - net4
   * - BUFx8
     - SL
     - ff_minus10
     - 0.693
     - every net at every vector
     - 53.279
     - A=0
     - net4
     - 59.351
     - A=1
     - net4
   * - BUFx8
     - SL
     - ff_nominal
     - 0.77
     - every net at every vector
     - 62.081
     - A=0
     - net4
     - 67.924
     - A=1
     - net4
   * - BUFx8
     - SL
     - ss_low
     - 0.5
     - every net at every vector
     - 16.400
     - A=0
     - net4
     - 22.067
     - A=1
     - net4
   * - BUFx8
     - SL
     - ss_minus10
     - 0.567
     - every net at every vector
     - 21.097
     - A=0
     - net4
     - 27.384
     - A=1
     - net4
   * - BUFx8
     - SL
     - ss_nominal
     - 0.63
     - every net at every vector
     - 25.483
     - A=0
     - net4
     - 32.196
     - A=1
     - net4
   * - BUFx8
     - SL
     - tt_low
     - 0.5
     - every net at every vector
     - 22.067
     - A=0
     - net4
     - 28.387
     - A=1
     - net4
   * - BUFx8
     - SL
     - tt_minus10
     - 0.63
     - every net at every vector
     - 34.911
     - A=0
     - net4
     - 41.791
     - A=1
     - net4
   * - BUFx8
     - SL
     - tt_nominal
     - 0.7
     - every net at every vector
     - 41.417
     - A=0
     - net4
     - 48.260
     - A=1
     - net4
   * - INVx1
     - L
     - ff_low
     - 0.5
     - every net at every vector
     - 15.679
     - A=0
     - Y
     - 20.908
     - A=1
     - Y
   * - INVx1
     - L
     - ff_minus10
     - 0.693
     - every net at every vector
     - 34.288
     - A=0
     - Y
     - 39.953
     - A=1
     - Y
   * - INVx1
     - L
     - ff_nominal
     - 0.77
     - every net at every vector
     - 41.046
     - A=0
     - Y
     - 46.553
     - A=1
     - Y
   * - INVx1
     - L
     - ss_low
     - 0.5
     - every net at every vector
     - 8.977
     - A=0
     - Y
     - 12.521
     - A=1
     - Y
   * - INVx1
     - L
     - ss_minus10
     - 0.567
     - every net at every vector
     - 12.079
     - A=0
     - Y
     - 16.548
     - A=1
     - Y
   * - INVx1
     - L
     - ss_nominal
     - 0.63
     - every net at every vector
     - 15.261
     - A=0
     - Y
     - 20.351
     - A=1
     - Y
   * - INVx1
     - L
     - tt_low
     - 0.5
     - every net at every vector
     - 12.079
     - A=0
     - Y
     - 16.253
     - A=1
     - Y
   * - INVx1
     - L
     - tt_minus10
     - 0.63
     - every net at every vector
     - 21.287
     - A=0
     - Y
     - 26.655
     - A=1
     - Y
   * - INVx1
     - L
     - tt_nominal
     - 0.7
     - every net at every vector
     - 26.416
     - A=0
     - Y
     - 31.622
     - A=1
     - Y
   * - INVx1
     - R
     - ff_low
     - 0.5
     - every net at every vector
     - 10.746
     - A=0
     - Y
     - 14.459
     - A=1
     - Y
   * - INVx1
     - R
     - ff_minus10
     - 0.693
     - every net at every vector
     - 28.902
     - A=0
     - Y
     - 34.598
     - A=1
     - Y
   * - INVx1
     - R
     - ff_nominal
     - 0.77
     - every net at every vector
     - 36.189
     - A=0
     - Y
     - 41.790
     - A=1
     - Y
   * - INVx1
     - R
     - ss_low
     - 0.5
     - every net at every vector
     - 6.612
     - A=0
     - Y
     - 8.738
     - A=1
     - Y
   * - INVx1
     - R
     - ss_minus10
     - 0.567
     - every net at every vector
     - 9.390
     - A=0
     - Y
     - 12.634
     - A=1
     - Y
   * - INVx1
     - R
     - ss_nominal
     - 0.63
     - every net at every vector
     - 12.188
     - A=0
     - Y
     - 16.548
     - A=1
     - Y
   * - INVx1
     - R
     - tt_low
     - 0.5
     - every net at every vector
     - 8.429
     - A=0
     - Y
     - 11.140
     - A=1
     - Y
   * - INVx1
     - R
     - tt_minus10
     - 0.63
     - every net at every vector
     - 17.154
     - A=0
     - Y
     - 21.869
     - A=1
     - Y
   * - INVx1
     - R
     - tt_nominal
     - 0.7
     - every net at every vector
     - 22.067
     - A=0
     - Y
     - 27.384
     - A=1
     - Y
   * - INVx1
     - SL
     - ff_low
     - 0.5
     - every net at every vector
     - 20.535
     - A=0
     - Y
     - 25.713
     - A=1
     - Y
   * - INVx1
     - SL
     - ff_minus10
     - 0.693
     - every net at every vector
     - 38.541
     - A=0
     - Y
     - 43.322
     - A=1
     - Y
   * - INVx1
     - SL
     - ff_nominal
     - 0.77
     - every net at every vector
     - 44.909
     - A=0
     - Y
     - 49.135
     - A=1
     - Y
   * - INVx1
     - SL
     - ss_low
     - 0.5
     - every net at every vector
     - 11.444
     - A=0
     - Y
     - 15.538
     - A=1
     - Y
   * - INVx1
     - SL
     - ss_minus10
     - 0.567
     - every net at every vector
     - 14.722
     - A=0
     - Y
     - 19.456
     - A=1
     - Y
   * - INVx1
     - SL
     - ss_nominal
     - 0.63
     - every net at every vector
     - 17.943
     - A=0
     - Y
     - 22.875
     - A=1
     - Y
   * - INVx1
     - SL
     - tt_low
     - 0.5
     - every net at every vector
     - 15.679
     - A=0
     - Y
     - 20.169
     - A=1
     - Y
   * - INVx1
     - SL
     - tt_minus10
     - 0.63
     - every net at every vector
     - 25.028
     - A=0
     - Y
     - 29.961
     - A=1
     - Y
   * - INVx1
     - SL
     - tt_nominal
     - 0.7
     - every net at every vector
     - 29.961
     - A=0
     - Y
     - 34.598
     - A=1
     - Y
   * - MAJIxp5
     - L
     - ff_low
     - 0.5
     - every net at every vector
     - 7.914
     - A=0 B=1 C=0
     - net9
     - 11.342
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - ff_minus10
     - 0.693
     - every net at every vector
     - 18.433
     - A=0 B=1 C=0
     - net9
     - 22.875
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - ff_nominal
     - 0.77
     - every net at every vector
     - 22.670
     - A=0 B=1 C=0
     - net9
     - 27.383
     - A=1 B=0 C=1
     - Y
   * - MAJIxp5
     - L
     - ss_low
     - 0.5
     - every net at every vector
     - 4.783
     - A=0 B=1 C=0
     - net9
     - 7.041
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - ss_minus10
     - 0.567
     - every net at every vector
     - 6.494
     - A=0 B=1 C=0
     - net9
     - 9.474
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - ss_nominal
     - 0.63
     - every net at every vector
     - 8.278
     - A=0 B=1 C=0
     - net9
     - 11.863
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - tt_low
     - 0.5
     - every net at every vector
     - 6.208
     - A=0 B=1 C=0
     - net9
     - 9.058
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - tt_minus10
     - 0.63
     - every net at every vector
     - 11.444
     - A=0 B=1 C=0
     - net9
     - 15.399
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - L
     - tt_nominal
     - 0.7
     - every net at every vector
     - 14.459
     - A=0 B=1 C=0
     - net9
     - 18.768
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - ff_low
     - 0.5
     - every net at every vector
     - 5.328
     - A=0 B=1 C=0
     - net9
     - 7.566
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - ff_minus10
     - 0.693
     - every net at every vector
     - 14.989
     - A=0 B=1 C=0
     - net9
     - 19.632
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - ff_nominal
     - 0.77
     - every net at every vector
     - 19.456
     - A=0 B=1 C=0
     - net9
     - 24.362
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - ss_low
     - 0.5
     - every net at every vector
     - 3.491
     - A=0 B=1 C=0
     - net9
     - 4.740
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - ss_minus10
     - 0.567
     - every net at every vector
     - 4.958
     - A=0 B=1 C=0
     - net9
     - 7.041
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - ss_nominal
     - 0.63
     - every net at every vector
     - 6.552
     - A=0 B=1 C=0
     - net9
     - 9.389
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - tt_low
     - 0.5
     - every net at every vector
     - 4.293
     - A=0 B=1 C=0
     - net9
     - 5.989
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - tt_minus10
     - 0.63
     - every net at every vector
     - 8.896
     - A=0 B=1 C=0
     - net9
     - 12.298
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - R
     - tt_nominal
     - 0.7
     - every net at every vector
     - 11.757
     - A=0 B=1 C=0
     - net9
     - 15.820
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - ff_low
     - 0.5
     - every net at every vector
     - 10.746
     - A=0 B=1 C=0
     - net9
     - 14.330
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - ff_minus10
     - 0.693
     - every net at every vector
     - 21.287
     - A=0 B=1 C=0
     - net9
     - 25.254
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - ff_nominal
     - 0.77
     - every net at every vector
     - 25.482
     - A=0 B=1 C=0
     - net9
     - 29.426
     - A=1 B=0 C=1
     - Y
   * - MAJIxp5
     - SL
     - ss_low
     - 0.5
     - every net at every vector
     - 6.152
     - A=0 B=1 C=0
     - net9
     - 8.896
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - ss_minus10
     - 0.567
     - every net at every vector
     - 8.058
     - A=0 B=1 C=0
     - net9
     - 11.240
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - ss_nominal
     - 0.63
     - every net at every vector
     - 10.000
     - A=0 B=1 C=0
     - net9
     - 13.576
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - tt_low
     - 0.5
     - every net at every vector
     - 8.278
     - A=0 B=1 C=0
     - net9
     - 11.547
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - tt_minus10
     - 0.63
     - every net at every vector
     - 13.700
     - A=0 B=1 C=0
     - net9
     - 17.465
     - A=1 B=0 C=1
     - net10
   * - MAJIxp5
     - SL
     - tt_nominal
     - 0.7
     - every net at every vector
     - 16.848
     - A=0 B=1 C=0
     - net9
     - 20.720
     - A=1 B=0 C=1
     - net10
   * - NAND2xp5
     - L
     - ff_low
     - 0.5
     - every net at every vector
     - 10.554
     - A=0 B=1
     - net6
     - 11.548
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - ff_minus10
     - 0.693
     - every net at every vector
     - 23.081
     - A=0 B=1
     - net6
     - 23.501
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - ff_nominal
     - 0.77
     - every net at every vector
     - 27.630
     - A=0 B=1
     - net6
     - 27.880
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - ss_low
     - 0.5
     - every net at every vector
     - 6.043
     - A=0 B=1
     - net6
     - 7.041
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - ss_minus10
     - 0.567
     - every net at every vector
     - 8.131
     - A=1 B=0
     - Y
     - 9.560
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - ss_nominal
     - 0.63
     - every net at every vector
     - 10.273
     - A=0 B=1
     - net6
     - 11.863
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - tt_low
     - 0.5
     - every net at every vector
     - 8.131
     - A=0 B=1
     - net6
     - 9.140
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - tt_minus10
     - 0.63
     - every net at every vector
     - 14.330
     - A=0 B=1
     - net6
     - 15.538
     - A=1 B=1
     - Y
   * - NAND2xp5
     - L
     - tt_nominal
     - 0.7
     - every net at every vector
     - 17.623
     - A=1 B=0
     - Y
     - 19.109
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - ff_low
     - 0.5
     - every net at every vector
     - 7.299
     - A=0 B=1
     - net6
     - 7.635
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - ff_minus10
     - 0.693
     - every net at every vector
     - 19.456
     - A=0 B=1
     - net6
     - 19.988
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - ff_nominal
     - 0.77
     - every net at every vector
     - 24.144
     - A=1 B=0
     - Y
     - 24.803
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - ss_low
     - 0.5
     - every net at every vector
     - 4.491
     - A=0 B=1
     - net6
     - 4.740
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - ss_minus10
     - 0.567
     - every net at every vector
     - 6.321
     - A=0 B=1
     - net6
     - 7.041
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - ss_nominal
     - 0.63
     - every net at every vector
     - 8.278
     - A=0 B=1
     - net6
     - 9.390
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - tt_low
     - 0.5
     - every net at every vector
     - 5.725
     - A=1 B=0
     - Y
     - 5.989
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - tt_minus10
     - 0.63
     - every net at every vector
     - 11.547
     - A=0 B=1
     - net6
     - 12.409
     - A=1 B=1
     - Y
   * - NAND2xp5
     - R
     - tt_nominal
     - 0.7
     - every net at every vector
     - 14.855
     - A=0 B=1
     - net6
     - 15.963
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - ff_low
     - 0.5
     - every net at every vector
     - 13.823
     - A=0 B=1
     - net6
     - 14.590
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - ff_minus10
     - 0.693
     - every net at every vector
     - 25.944
     - A=0 B=1
     - net6
     - 25.712
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - ff_nominal
     - 0.77
     - every net at every vector
     - 30.231
     - A=0 B=1
     - net6
     - 29.960
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - ss_low
     - 0.5
     - every net at every vector
     - 7.704
     - A=0 B=1
     - net6
     - 8.977
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - ss_minus10
     - 0.567
     - every net at every vector
     - 9.910
     - A=1 B=0
     - Y
     - 11.342
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - ss_nominal
     - 0.63
     - every net at every vector
     - 12.078
     - A=0 B=1
     - net6
     - 13.700
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - tt_low
     - 0.5
     - every net at every vector
     - 10.554
     - A=0 B=1
     - net6
     - 11.652
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - tt_minus10
     - 0.63
     - every net at every vector
     - 16.848
     - A=0 B=1
     - net6
     - 17.782
     - A=1 B=1
     - Y
   * - NAND2xp5
     - SL
     - tt_nominal
     - 0.7
     - every net at every vector
     - 19.988
     - A=0 B=1
     - net6
     - 21.097
     - A=1 B=1
     - Y
   * - XOR2xp5
     - L
     - ff_low
     - 0.5
     - every net at every vector
     - 8.058
     - A=0 B=1
     - noxref_8
     - 11.547
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - ff_minus10
     - 0.693
     - every net at every vector
     - 18.600
     - A=1 B=0
     - Y
     - 23.291
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - ff_nominal
     - 0.77
     - every net at every vector
     - 23.082
     - A=1 B=0
     - Y
     - 27.880
     - A=1 B=1
     - Y
   * - XOR2xp5
     - L
     - ss_low
     - 0.5
     - every net at every vector
     - 4.826
     - A=0 B=1
     - noxref_8
     - 7.104
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - ss_minus10
     - 0.567
     - every net at every vector
     - 6.552
     - A=0 B=1
     - noxref_8
     - 9.560
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - ss_nominal
     - 0.63
     - every net at every vector
     - 8.354
     - A=1 B=0
     - Y
     - 11.970
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - tt_low
     - 0.5
     - every net at every vector
     - 6.321
     - A=0 B=1
     - noxref_8
     - 9.139
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - tt_minus10
     - 0.63
     - every net at every vector
     - 11.548
     - A=0 B=1
     - noxref_8
     - 15.538
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - L
     - tt_nominal
     - 0.7
     - every net at every vector
     - 14.722
     - A=0 B=1
     - noxref_8
     - 18.938
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - ff_low
     - 0.5
     - every net at every vector
     - 5.425
     - A=0 B=1
     - noxref_8
     - 7.704
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - ff_minus10
     - 0.693
     - every net at every vector
     - 15.261
     - A=0 B=1
     - noxref_8
     - 19.988
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - ff_nominal
     - 0.77
     - every net at every vector
     - 19.809
     - A=0 B=1
     - noxref_8
     - 24.804
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - ss_low
     - 0.5
     - every net at every vector
     - 3.523
     - A=0 B=1
     - noxref_8
     - 4.826
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - ss_minus10
     - 0.567
     - every net at every vector
     - 5.003
     - A=0 B=1
     - noxref_8
     - 7.169
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - ss_nominal
     - 0.63
     - every net at every vector
     - 6.611
     - A=0 B=1
     - noxref_8
     - 9.474
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - tt_low
     - 0.5
     - every net at every vector
     - 4.371
     - A=0 B=1
     - noxref_8
     - 6.097
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - tt_minus10
     - 0.63
     - every net at every vector
     - 9.058
     - A=0 B=1
     - noxref_8
     - 12.409
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - R
     - tt_nominal
     - 0.7
     - every net at every vector
     - 11.970
     - A=0 B=1
     - noxref_8
     - 16.107
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - ff_low
     - 0.5
     - every net at every vector
     - 10.843
     - A=0 B=1
     - noxref_8
     - 14.590
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - ff_minus10
     - 0.693
     - every net at every vector
     - 21.673
     - A=0 B=1
     - noxref_8
     - 25.712
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - ff_nominal
     - 0.77
     - every net at every vector
     - 25.945
     - A=0 B=1
     - noxref_8
     - 29.960
     - A=1 B=1
     - Y
   * - XOR2xp5
     - SL
     - ss_low
     - 0.5
     - every net at every vector
     - 6.208
     - A=0 B=1
     - noxref_8
     - 8.977
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - ss_minus10
     - 0.567
     - every net at every vector
     - 8.131
     - A=0 B=1
     - noxref_8
     - 11.444
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - ss_nominal
     - 0.63
     - every net at every vector
     - 10.000
     - A=1 B=0
     - Y
     - 13.699
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - tt_low
     - 0.5
     - every net at every vector
     - 8.429
     - A=0 B=1
     - noxref_8
     - 11.652
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - tt_minus10
     - 0.63
     - every net at every vector
     - 13.948
     - A=0 B=1
     - noxref_8
     - 17.782
     - A=1 B=1
     - noxref_6
   * - XOR2xp5
     - SL
     - tt_nominal
     - 0.7
     - every net at every vector
     - 17.000
     - A=0 B=1
     - noxref_8
     - 21.096
     - A=1 B=1
     - noxref_6

This page is generated by ``icspark least`` from ``build/qcrit/qcrit.csv`` and ``build/qcrit/run.json``, and the coverage from the kit's netlists.
