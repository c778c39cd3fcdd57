Crossings
=========

This page was written by ``python3 tests/crossings.py``. It ran the slice,
timing and calibration benches once each, on the schematic, at the crossings of
process, supply, temperature and passives that the five corners of the sign-off
leave out. The runs took 716 s of CPU and 6 minutes of wall time, 2 at a time.

Crossings run
-------------

========  =======  ======  ===========  =======
Crossing  Process  Supply  Temperature  R and C
========  =======  ======  ===========  =======
1         ss       1.5 V   0 C          low
2         ss       1.98 V  0 C          typical
3         ff       1.5 V   70 C         low
4         ff       1.5 V   70 C         high
5         ff       1.98 V  0 C          typical
6         sf       1.98 V  70 C         typical
7         fs       1.98 V  70 C         typical
8         sf       1.5 V   0 C          typical
9         fs       1.5 V   0 C          typical
10        tt       1.5 V   0 C          typical
11        tt       1.5 V   70 C         typical
12        tt       1.98 V  0 C          typical
13        tt       1.98 V  70 C         typical
14        sf       1.5 V   70 C         low
========  =======  ======  ===========  =======

The slice bench is a copy of the slice read deck of the block tests, whose
levels follow the supply (the '0' at 0.35 VDD, RP and Q at VDD/2). A '0' is
timed from RP's rise to the line's last sample above its level, so a line that
the cell discharges while RP still rises is sensed at once, and the peak of the
'0' line after RP rises is printed beside it. Each figure is printed on its own.
The timing bench is a copy of the timing cycle deck. Its order limits ask for EN
low, then INIT high, then RP low, and its hold limits ask that INITR stays below
a tenth of VDD and RPR above nine tenths while HOLD_R is set. The calibration
bench is the cal bench of the sign-off, given the same model lines.

Results
-------

========  ======  =========================  =========================================  ==========
Crossing  Block   Figure                     Limit                                      Result
========  ======  =========================  =========================================  ==========
1         slice   v_start_ratio              >= 0.67                                    0.742
1         slice   t_sense_ns                 <= 200 ns                                  0.638 ns
1         slice   bl_min                     >= -0.3 V                                  -0.0592 V
1         slice   read_errors                0                                          0
1         timing  initd_width                20 to 60 ns                                56.1 ns
1         timing  rpd_after_initd            >= 2 ns                                    9.72 ns
1         timing  rpd_fall_after_initd_rise  > 0 ns                                     1.44 ns
1         timing  end_ahead_of_initd         >= 3 ns                                    11.8 ns
1         timing  end_ahead_of_idle_initd    >= 3 ns                                    11.8 ns
1         timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
1         timing  initr_width                20 to 60 ns                                56.3 ns
1         timing  rpr_after_initr            >= 2 ns                                    8.48 ns
1         timing  enr_ahead_of_initr         >= 3 ns                                    11.5 ns
1         timing  enr_ahead_of_idle_initr    >= 3 ns                                    11.6 ns
1         timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
1         timing  initr_hold_max             <= 0.1 VDD                                 1.69e-06 V
1         timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
1         timing  rp_rise_min                none, word-line setup                      77.3 ns
1         timing  rp_rise_max                none                                       78.9 ns
1         timing  initd_rise_max             none, word-line hold without extra charge  13 ns
1         cal     cycles                     <= 160                                     13
1         cal     cal_fail                   0                                          0
1         cal     iref_over_leak             >= 1.5                                     764
1         cal     iref_over_bound            <= 1                                       0.333
2         slice   v_start_ratio              >= 0.67                                    0.759
2         slice   t_sense_ns                 <= 200 ns                                  1.78 ns
2         slice   bl_min                     >= -0.3 V                                  -0.0564 V
2         slice   read_errors                0                                          0
2         timing  initd_width                20 to 60 ns                                27.7 ns
2         timing  rpd_after_initd            >= 2 ns                                    3.95 ns
2         timing  rpd_fall_after_initd_rise  > 0 ns                                     0.811 ns
2         timing  end_ahead_of_initd         >= 3 ns                                    5.04 ns
2         timing  end_ahead_of_idle_initd    >= 3 ns                                    5.29 ns
2         timing  wake_initd_min             >= 0.9 VDD                                 1.98 V
2         timing  initr_width                20 to 60 ns                                27.5 ns
2         timing  rpr_after_initr            >= 2 ns                                    3 ns
2         timing  enr_ahead_of_initr         >= 3 ns                                    5.29 ns
2         timing  enr_ahead_of_idle_initr    >= 3 ns                                    4.73 ns
2         timing  wake_initr_min             >= 0.9 VDD                                 1.98 V
2         timing  initr_hold_max             <= 0.1 VDD                                 1.6e-06 V
2         timing  rpr_hold_min               >= 0.9 VDD                                 1.98 V
2         timing  rp_rise_min                none, word-line setup                      36.2 ns
2         timing  rp_rise_max                none                                       37.3 ns
2         timing  initd_rise_max             none, word-line hold without extra charge  5.88 ns
2         cal     cycles                     <= 160                                     13
2         cal     cal_fail                   0                                          0
2         cal     iref_over_leak             >= 1.5                                     576
2         cal     iref_over_bound            <= 1                                       0.333
3         slice   v_start_ratio              >= 0.67                                    0.743
3         slice   t_sense_ns                 <= 200 ns                                  0 ns
3         slice   bl_min                     >= -0.3 V                                  -0.033 V
3         slice   read_errors                0                                          0
3         timing  initd_width                20 to 60 ns                                45.4 ns
3         timing  rpd_after_initd            >= 2 ns                                    6.46 ns
3         timing  rpd_fall_after_initd_rise  > 0 ns                                     0.83 ns
3         timing  end_ahead_of_initd         >= 3 ns                                    7.83 ns
3         timing  end_ahead_of_idle_initd    >= 3 ns                                    8.17 ns
3         timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
3         timing  initr_width                20 to 60 ns                                45 ns
3         timing  rpr_after_initr            >= 2 ns                                    5.32 ns
3         timing  enr_ahead_of_initr         >= 3 ns                                    8.04 ns
3         timing  enr_ahead_of_idle_initr    >= 3 ns                                    7.65 ns
3         timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
3         timing  initr_hold_max             <= 0.1 VDD                                 2.13e-06 V
3         timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
3         timing  rp_rise_min                none, word-line setup                      58.8 ns
3         timing  rp_rise_max                none                                       60.3 ns
3         timing  initd_rise_max             none, word-line hold without extra charge  8.81 ns
3         cal     cycles                     <= 160                                     13
3         cal     cal_fail                   0                                          0
3         cal     iref_over_leak             >= 1.5                                     217
3         cal     iref_over_bound            <= 1                                       0.333
4         slice   v_start_ratio              >= 0.67                                    0.793
4         slice   t_sense_ns                 <= 200 ns                                  0.373 ns
4         slice   bl_min                     >= -0.3 V                                  -0.0319 V
4         slice   read_errors                0                                          0
4         timing  initd_width                20 to 60 ns                                45.4 ns
4         timing  rpd_after_initd            >= 2 ns                                    6.46 ns
4         timing  rpd_fall_after_initd_rise  > 0 ns                                     0.83 ns
4         timing  end_ahead_of_initd         >= 3 ns                                    7.83 ns
4         timing  end_ahead_of_idle_initd    >= 3 ns                                    8.17 ns
4         timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
4         timing  initr_width                20 to 60 ns                                45 ns
4         timing  rpr_after_initr            >= 2 ns                                    5.32 ns
4         timing  enr_ahead_of_initr         >= 3 ns                                    8.04 ns
4         timing  enr_ahead_of_idle_initr    >= 3 ns                                    7.65 ns
4         timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
4         timing  initr_hold_max             <= 0.1 VDD                                 2.13e-06 V
4         timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
4         timing  rp_rise_min                none, word-line setup                      58.8 ns
4         timing  rp_rise_max                none                                       60.3 ns
4         timing  initd_rise_max             none, word-line hold without extra charge  8.81 ns
4         cal     cycles                     <= 160                                     13
4         cal     cal_fail                   0                                          0
4         cal     iref_over_leak             >= 1.5                                     217
4         cal     iref_over_bound            <= 1                                       0.333
5         slice   v_start_ratio              >= 0.67                                    0.776
5         slice   t_sense_ns                 <= 200 ns                                  0.632 ns
5         slice   bl_min                     >= -0.3 V                                  -0.0526 V
5         slice   read_errors                0                                          0
5         timing  initd_width                20 to 60 ns                                21.4 ns
5         timing  rpd_after_initd            >= 2 ns                                    2.96 ns
5         timing  rpd_fall_after_initd_rise  > 0 ns                                     0.555 ns
5         timing  end_ahead_of_initd         >= 3 ns                                    3.87 ns
5         timing  end_ahead_of_idle_initd    >= 3 ns                                    3.53 ns
5         timing  wake_initd_min             >= 0.9 VDD                                 1.98 V
5         timing  initr_width                20 to 60 ns                                21.5 ns
5         timing  rpr_after_initr            >= 2 ns                                    2.32 ns
5         timing  enr_ahead_of_initr         >= 3 ns                                    3.5 ns
5         timing  enr_ahead_of_idle_initr    >= 3 ns                                    3.8 ns
5         timing  wake_initr_min             >= 0.9 VDD                                 1.98 V
5         timing  initr_hold_max             <= 0.1 VDD                                 1.38e-06 V
5         timing  rpr_hold_min               >= 0.9 VDD                                 1.98 V
5         timing  rp_rise_min                none, word-line setup                      27.6 ns
5         timing  rp_rise_max                none                                       28.7 ns
5         timing  initd_rise_max             none, word-line hold without extra charge  4.3 ns
5         cal     cycles                     <= 160                                     13
5         cal     cal_fail                   0                                          0
5         cal     iref_over_leak             >= 1.5                                     556
5         cal     iref_over_bound            <= 1                                       0.333
6         slice   v_start_ratio              >= 0.67                                    0.769
6         slice   t_sense_ns                 <= 200 ns                                  0.582 ns
6         slice   bl_min                     >= -0.3 V                                  -0.0504 V
6         slice   read_errors                0                                          0
6         timing  initd_width                20 to 60 ns                                28.7 ns
6         timing  rpd_after_initd            >= 2 ns                                    4.35 ns
6         timing  rpd_fall_after_initd_rise  > 0 ns                                     0.614 ns
6         timing  end_ahead_of_initd         >= 3 ns                                    4.45 ns
6         timing  end_ahead_of_idle_initd    >= 3 ns                                    4.64 ns
6         timing  wake_initd_min             >= 0.9 VDD                                 1.98 V
6         timing  initr_width                20 to 60 ns                                28.4 ns
6         timing  rpr_after_initr            >= 2 ns                                    3 ns
6         timing  enr_ahead_of_initr         >= 3 ns                                    4.62 ns
6         timing  enr_ahead_of_idle_initr    >= 3 ns                                    4.73 ns
6         timing  wake_initr_min             >= 0.9 VDD                                 1.98 V
6         timing  initr_hold_max             <= 0.1 VDD                                 1.62e-06 V
6         timing  rpr_hold_min               >= 0.9 VDD                                 1.98 V
6         timing  rp_rise_min                none, word-line setup                      36.3 ns
6         timing  rp_rise_max                none                                       37.9 ns
6         timing  initd_rise_max             none, word-line hold without extra charge  5.09 ns
6         cal     cycles                     <= 160                                     13
6         cal     cal_fail                   0                                          0
6         cal     iref_over_leak             >= 1.5                                     101
6         cal     iref_over_bound            <= 1                                       0.333
7         slice   v_start_ratio              >= 0.67                                    0.75
7         slice   t_sense_ns                 <= 200 ns                                  1.87 ns
7         slice   bl_min                     >= -0.3 V                                  -0.0494 V
7         slice   read_errors                0                                          0
7         timing  initd_width                20 to 60 ns                                28.7 ns
7         timing  rpd_after_initd            >= 2 ns                                    3.69 ns
7         timing  rpd_fall_after_initd_rise  > 0 ns                                     0.805 ns
7         timing  end_ahead_of_initd         >= 3 ns                                    4.97 ns
7         timing  end_ahead_of_idle_initd    >= 3 ns                                    5.13 ns
7         timing  wake_initd_min             >= 0.9 VDD                                 1.98 V
7         timing  initr_width                20 to 60 ns                                28.6 ns
7         timing  rpr_after_initr            >= 2 ns                                    2.7 ns
7         timing  enr_ahead_of_initr         >= 3 ns                                    5.18 ns
7         timing  enr_ahead_of_idle_initr    >= 3 ns                                    5.02 ns
7         timing  wake_initr_min             >= 0.9 VDD                                 1.98 V
7         timing  initr_hold_max             <= 0.1 VDD                                 3.27e-06 V
7         timing  rpr_hold_min               >= 0.9 VDD                                 1.98 V
7         timing  rp_rise_min                none, word-line setup                      36.8 ns
7         timing  rp_rise_max                none                                       38.1 ns
7         timing  initd_rise_max             none, word-line hold without extra charge  5.63 ns
7         cal     cycles                     <= 160                                     13
7         cal     cal_fail                   0                                          0
7         cal     iref_over_leak             >= 1.5                                     552
7         cal     iref_over_bound            <= 1                                       0.333
8         slice   v_start_ratio              >= 0.67                                    0.788
8         slice   t_sense_ns                 <= 200 ns                                  0 ns
8         slice   bl_min                     >= -0.3 V                                  -0.0353 V
8         slice   read_errors                0                                          0
8         timing  initd_width                20 to 60 ns                                48.3 ns
8         timing  rpd_after_initd            >= 2 ns                                    9.71 ns
8         timing  rpd_fall_after_initd_rise  > 0 ns                                     1.01 ns
8         timing  end_ahead_of_initd         >= 3 ns                                    10.5 ns
8         timing  end_ahead_of_idle_initd    >= 3 ns                                    10.5 ns
8         timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
8         timing  initr_width                20 to 60 ns                                48.2 ns
8         timing  rpr_after_initr            >= 2 ns                                    8.5 ns
8         timing  enr_ahead_of_initr         >= 3 ns                                    10.2 ns
8         timing  enr_ahead_of_idle_initr    >= 3 ns                                    10.2 ns
8         timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
8         timing  initr_hold_max             <= 0.1 VDD                                 1.34e-06 V
8         timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
8         timing  rp_rise_min                none, word-line setup                      67.7 ns
8         timing  rp_rise_max                none                                       69.3 ns
8         timing  initd_rise_max             none, word-line hold without extra charge  11.3 ns
8         cal     cycles                     <= 160                                     13
8         cal     cal_fail                   0                                          0
8         cal     iref_over_leak             >= 1.5                                     719
8         cal     iref_over_bound            <= 1                                       0.333
9         slice   v_start_ratio              >= 0.67                                    0.771
9         slice   t_sense_ns                 <= 200 ns                                  1.43 ns
9         slice   bl_min                     >= -0.3 V                                  -0.051 V
9         slice   read_errors                0                                          0
9         timing  initd_width                20 to 60 ns                                48.4 ns
9         timing  rpd_after_initd            >= 2 ns                                    7.28 ns
9         timing  rpd_fall_after_initd_rise  > 0 ns                                     1.3 ns
9         timing  end_ahead_of_initd         >= 3 ns                                    9.39 ns
9         timing  end_ahead_of_idle_initd    >= 3 ns                                    9.36 ns
9         timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
9         timing  initr_width                20 to 60 ns                                48.7 ns
9         timing  rpr_after_initr            >= 2 ns                                    6.3 ns
9         timing  enr_ahead_of_initr         >= 3 ns                                    9.11 ns
9         timing  enr_ahead_of_idle_initr    >= 3 ns                                    9.27 ns
9         timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
9         timing  initr_hold_max             <= 0.1 VDD                                 1.95e-06 V
9         timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
9         timing  rp_rise_min                none, word-line setup                      65 ns
9         timing  rp_rise_max                none                                       66.3 ns
9         timing  initd_rise_max             none, word-line hold without extra charge  10.4 ns
9         cal     cycles                     <= 160                                     13
9         cal     cal_fail                   0                                          0
9         cal     iref_over_leak             >= 1.5                                     765
9         cal     iref_over_bound            <= 1                                       0.333
10        slice   v_start_ratio              >= 0.67                                    0.779
10        slice   t_sense_ns                 <= 200 ns                                  0 ns
10        slice   bl_min                     >= -0.3 V                                  -0.0346 V
10        slice   read_errors                0                                          0
10        timing  initd_width                20 to 60 ns                                47.7 ns
10        timing  rpd_after_initd            >= 2 ns                                    8.19 ns
10        timing  rpd_fall_after_initd_rise  > 0 ns                                     1.1 ns
10        timing  end_ahead_of_initd         >= 3 ns                                    9.9 ns
10        timing  end_ahead_of_idle_initd    >= 3 ns                                    9.62 ns
10        timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
10        timing  initr_width                20 to 60 ns                                48.3 ns
10        timing  rpr_after_initr            >= 2 ns                                    7.05 ns
10        timing  enr_ahead_of_initr         >= 3 ns                                    9.34 ns
10        timing  enr_ahead_of_idle_initr    >= 3 ns                                    9.32 ns
10        timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
10        timing  initr_hold_max             <= 0.1 VDD                                 1.63e-06 V
10        timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
10        timing  rp_rise_min                none, word-line setup                      65.5 ns
10        timing  rp_rise_max                none                                       66.8 ns
10        timing  initd_rise_max             none, word-line hold without extra charge  10.8 ns
10        cal     cycles                     <= 160                                     13
10        cal     cal_fail                   0                                          0
10        cal     iref_over_leak             >= 1.5                                     758
10        cal     iref_over_bound            <= 1                                       0.333
11        slice   v_start_ratio              >= 0.67                                    0.766
11        slice   t_sense_ns                 <= 200 ns                                  0.586 ns
11        slice   bl_min                     >= -0.3 V                                  -0.0318 V
11        slice   read_errors                0                                          0
11        timing  initd_width                20 to 60 ns                                51.2 ns
11        timing  rpd_after_initd            >= 2 ns                                    7.37 ns
11        timing  rpd_fall_after_initd_rise  > 0 ns                                     1.07 ns
11        timing  end_ahead_of_initd         >= 3 ns                                    9.41 ns
11        timing  end_ahead_of_idle_initd    >= 3 ns                                    9.49 ns
11        timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
11        timing  initr_width                20 to 60 ns                                51.3 ns
11        timing  rpr_after_initr            >= 2 ns                                    6.31 ns
11        timing  enr_ahead_of_initr         >= 3 ns                                    9.29 ns
11        timing  enr_ahead_of_idle_initr    >= 3 ns                                    9.52 ns
11        timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
11        timing  initr_hold_max             <= 0.1 VDD                                 2.04e-06 V
11        timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
11        timing  rp_rise_min                none, word-line setup                      67.6 ns
11        timing  rp_rise_max                none                                       69.1 ns
11        timing  initd_rise_max             none, word-line hold without extra charge  10.4 ns
11        cal     cycles                     <= 160                                     13
11        cal     cal_fail                   0                                          0
11        cal     iref_over_leak             >= 1.5                                     568
11        cal     iref_over_bound            <= 1                                       0.333
12        slice   v_start_ratio              >= 0.67                                    0.772
12        slice   t_sense_ns                 <= 200 ns                                  0.993 ns
12        slice   bl_min                     >= -0.3 V                                  -0.0521 V
12        slice   read_errors                0                                          0
12        timing  initd_width                20 to 60 ns                                24.1 ns
12        timing  rpd_after_initd            >= 2 ns                                    3.34 ns
12        timing  rpd_fall_after_initd_rise  > 0 ns                                     0.667 ns
12        timing  end_ahead_of_initd         >= 3 ns                                    4.4 ns
12        timing  end_ahead_of_idle_initd    >= 3 ns                                    4.45 ns
12        timing  wake_initd_min             >= 0.9 VDD                                 1.98 V
12        timing  initr_width                20 to 60 ns                                24.4 ns
12        timing  rpr_after_initr            >= 2 ns                                    2.62 ns
12        timing  enr_ahead_of_initr         >= 3 ns                                    4.42 ns
12        timing  enr_ahead_of_idle_initr    >= 3 ns                                    4.26 ns
12        timing  wake_initr_min             >= 0.9 VDD                                 1.98 V
12        timing  initr_hold_max             <= 0.1 VDD                                 1.35e-06 V
12        timing  rpr_hold_min               >= 0.9 VDD                                 1.98 V
12        timing  rp_rise_min                none, word-line setup                      31.7 ns
12        timing  rp_rise_max                none                                       32.4 ns
12        timing  initd_rise_max             none, word-line hold without extra charge  4.89 ns
12        cal     cycles                     <= 160                                     13
12        cal     cal_fail                   0                                          0
12        cal     iref_over_leak             >= 1.5                                     572
12        cal     iref_over_bound            <= 1                                       0.333
13        slice   v_start_ratio              >= 0.67                                    0.759
13        slice   t_sense_ns                 <= 200 ns                                  1.02 ns
13        slice   bl_min                     >= -0.3 V                                  -0.0504 V
13        slice   read_errors                0                                          0
13        timing  initd_width                20 to 60 ns                                28.2 ns
13        timing  rpd_after_initd            >= 2 ns                                    3.98 ns
13        timing  rpd_fall_after_initd_rise  > 0 ns                                     0.704 ns
13        timing  end_ahead_of_initd         >= 3 ns                                    4.84 ns
13        timing  end_ahead_of_idle_initd    >= 3 ns                                    4.96 ns
13        timing  wake_initd_min             >= 0.9 VDD                                 1.98 V
13        timing  initr_width                20 to 60 ns                                28.1 ns
13        timing  rpr_after_initr            >= 2 ns                                    2.84 ns
13        timing  enr_ahead_of_initr         >= 3 ns                                    4.98 ns
13        timing  enr_ahead_of_idle_initr    >= 3 ns                                    4.88 ns
13        timing  wake_initr_min             >= 0.9 VDD                                 1.98 V
13        timing  initr_hold_max             <= 0.1 VDD                                 1.61e-06 V
13        timing  rpr_hold_min               >= 0.9 VDD                                 1.98 V
13        timing  rp_rise_min                none, word-line setup                      36.2 ns
13        timing  rp_rise_max                none                                       37.7 ns
13        timing  initd_rise_max             none, word-line hold without extra charge  5.42 ns
13        cal     cycles                     <= 160                                     13
13        cal     cal_fail                   0                                          0
13        cal     iref_over_leak             >= 1.5                                     421
13        cal     iref_over_bound            <= 1                                       0.333
14        slice   v_start_ratio              >= 0.67                                    0.75
14        slice   t_sense_ns                 <= 200 ns                                  0 ns
14        slice   bl_min                     >= -0.3 V                                  -0.0316 V
14        slice   read_errors                0                                          0
14        timing  initd_width                20 to 60 ns                                51 ns
14        timing  rpd_after_initd            >= 2 ns                                    8.3 ns
14        timing  rpd_fall_after_initd_rise  > 0 ns                                     0.935 ns
14        timing  end_ahead_of_initd         >= 3 ns                                    9.85 ns
14        timing  end_ahead_of_idle_initd    >= 3 ns                                    9.96 ns
14        timing  wake_initd_min             >= 0.9 VDD                                 1.5 V
14        timing  initr_width                20 to 60 ns                                51.1 ns
14        timing  rpr_after_initr            >= 2 ns                                    7.2 ns
14        timing  enr_ahead_of_initr         >= 3 ns                                    9.86 ns
14        timing  enr_ahead_of_idle_initr    >= 3 ns                                    9.47 ns
14        timing  wake_initr_min             >= 0.9 VDD                                 1.5 V
14        timing  initr_hold_max             <= 0.1 VDD                                 1.87e-06 V
14        timing  rpr_hold_min               >= 0.9 VDD                                 1.5 V
14        timing  rp_rise_min                none, word-line setup                      68.7 ns
14        timing  rp_rise_max                none                                       69.9 ns
14        timing  initd_rise_max             none, word-line hold without extra charge  10.7 ns
14        cal     cycles                     <= 160                                     13
14        cal     cal_fail                   0                                          0
14        cal     iref_over_leak             >= 1.5                                     144
14        cal     iref_over_bound            <= 1                                       0.333
========  ======  =========================  =========================================  ==========

Failures and misses
-------------------

None.
