Mismatch reads of the byte
==========================

This page is written by ``make mc`` (benches/mc.py), which runs the byte bench
at tt and at ss_cold with the kit's mismatch on, 10 fixed seeds at each corner
(seeds 1 to 10), beside the nominal run of each corner. The nine slices are the
drawn slice's extraction (capacitance only), and the timing block, bias and
replica column are schematic. Each run reads A5, 5A, FF and 00 at 1 MHz and 125
kHz after calibration, and is judged by the byte bench's own checker. The
sensing time is that of the slowest '0' of the run, and the lowest '1' is the
lowest bit line of any '1' at its strobe.

Every sample read the four patterns without error. Over the seeds at tt, the
slowest '0' took 4.34 ns and the lowest '1' at its strobe was 0.833 VDD. Over
the seeds at ss_cold, the slowest '0' took 8.28 ns and the lowest '1' at its
strobe was 0.855 VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Read errors
     - Worst sensing time (ns)
     - Lowest '1' at the strobe (V)
     - Over VDD
     - Lowest BL (V)
     - Cal cycles
     - Code
     - ngspice time (s)
   * - tt
     - nominal
     - 0
     - 2.60
     - 1.510
     - 0.839
     - -0.038
     - 13
     - 1
     - 324
   * - tt
     - 1
     - 0
     - 4.06
     - 1.506
     - 0.837
     - -0.042
     - 13
     - 1
     - 348
   * - tt
     - 2
     - 0
     - 3.27
     - 1.503
     - 0.835
     - -0.039
     - 13
     - 1
     - 361
   * - tt
     - 3
     - 0
     - 4.14
     - 1.504
     - 0.836
     - -0.044
     - 13
     - 1
     - 321
   * - tt
     - 4
     - 0
     - 3.35
     - 1.503
     - 0.835
     - -0.040
     - 13
     - 1
     - 325
   * - tt
     - 5
     - 0
     - 3.80
     - 1.505
     - 0.836
     - -0.038
     - 13
     - 1
     - 274
   * - tt
     - 6
     - 0
     - 3.66
     - 1.504
     - 0.836
     - -0.043
     - 13
     - 1
     - 267
   * - tt
     - 7
     - 0
     - 3.15
     - 1.500
     - 0.833
     - -0.039
     - 13
     - 1
     - 253
   * - tt
     - 8
     - 0
     - 4.34
     - 1.504
     - 0.836
     - -0.040
     - 13
     - 1
     - 264
   * - tt
     - 9
     - 0
     - 3.97
     - 1.500
     - 0.833
     - -0.039
     - 13
     - 1
     - 272
   * - tt
     - 10
     - 0
     - 4.11
     - 1.505
     - 0.836
     - -0.044
     - 13
     - 1
     - 262
   * - ss_cold
     - nominal
     - 0
     - 4.06
     - 1.290
     - 0.860
     - -0.042
     - 13
     - 1
     - 322
   * - ss_cold
     - 1
     - 0
     - 7.41
     - 1.290
     - 0.860
     - -0.043
     - 13
     - 1
     - 254
   * - ss_cold
     - 2
     - 0
     - 5.48
     - 1.283
     - 0.855
     - -0.043
     - 13
     - 1
     - 254
   * - ss_cold
     - 3
     - 0
     - 7.65
     - 1.289
     - 0.859
     - -0.044
     - 13
     - 1
     - 266
   * - ss_cold
     - 4
     - 0
     - 5.48
     - 1.284
     - 0.856
     - -0.043
     - 13
     - 1
     - 247
   * - ss_cold
     - 5
     - 0
     - 6.77
     - 1.289
     - 0.859
     - -0.040
     - 13
     - 1
     - 242
   * - ss_cold
     - 6
     - 0
     - 6.57
     - 1.288
     - 0.858
     - -0.041
     - 13
     - 1
     - 232
   * - ss_cold
     - 7
     - 0
     - 5.20
     - 1.283
     - 0.855
     - -0.043
     - 13
     - 1
     - 240
   * - ss_cold
     - 8
     - 0
     - 8.28
     - 1.284
     - 0.856
     - -0.043
     - 13
     - 1
     - 246
   * - ss_cold
     - 9
     - 0
     - 7.41
     - 1.284
     - 0.856
     - -0.043
     - 13
     - 1
     - 254
   * - ss_cold
     - 10
     - 0
     - 7.51
     - 1.291
     - 0.861
     - -0.043
     - 13
     - 1
     - 235
