Crossings
=========

This page was written by ``python3 tests/crossings.py``. It ran the slice,
timing and calibration benches once each, on the schematic, at the crossings of
process, supply, temperature and passives that the five corners of the sign-off
leave out. The runs took 1498 s of CPU and 9 minutes of wall time, 3 at a time.

Crossings run
-------------

========  =======  ======  ===========  ===================================
Crossing  Process  Supply  Temperature  R and C
========  =======  ======  ===========  ===================================
1         ss       1.5 V   0 C          low
2         ss       1.98 V  0 C          typical
3         ff       1.5 V   70 C         low
4         ff       1.5 V   70 C         high
5         ff       1.98 V  0 C          typical
6         sf       1.98 V  70 C         typical
7         fs       1.98 V  70 C         typical
8         sf       1.5 V   0 C          typical
9         fs       1.5 V   0 C          typical, same as fs_cold, not rerun
10        tt       1.5 V   0 C          typical
11        tt       1.5 V   70 C         typical
12        tt       1.98 V  0 C          typical
13        tt       1.98 V  70 C         typical
========  =======  ======  ===========  ===================================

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

========  ======  =========================  ===========  ==========
Crossing  Block   Figure                     Limit        Result
========  ======  =========================  ===========  ==========
1         slice   v_start_ratio              >= 0.67      0.825
1         slice   t_sense_ns                 <= 200 ns    1.69 ns
1         slice   bl_min                     >= -0.3 V    -0.0581 V
1         slice   read_errors                0            0
1         timing  initd_width                20 to 60 ns  55.6 ns
1         timing  rpd_after_initd            >= 2 ns      9.08 ns
1         timing  rpd_fall_after_initd_rise  > 0 ns       0.443 ns
1         timing  end_ahead_of_initd         > 0 ns       1.87 ns
1         timing  end_ahead_of_idle_initd    > 0 ns       2.11 ns
1         timing  initr_width                20 to 60 ns  55.5 ns
1         timing  initr_hold_max             <= 0.1 VDD   1.88e-06 V
1         timing  rpr_hold_min               >= 0.9 VDD   1.5 V
1         cal     cycles                     <= 160       13
1         cal     cal_fail                   0            0
1         cal     iref_over_leak             >= 1.5       764
1         cal     iref_over_bound            <= 1         0.333
2         slice   v_start_ratio              >= 0.67      0.839
2         slice   t_sense_ns                 <= 200 ns    3.15 ns
2         slice   bl_min                     >= -0.3 V    -0.0558 V
2         slice   read_errors                0            0
2         timing  initd_width                20 to 60 ns  27.2 ns
2         timing  rpd_after_initd            >= 2 ns      3.75 ns
2         timing  rpd_fall_after_initd_rise  > 0 ns       0.236 ns
2         timing  end_ahead_of_initd         > 0 ns       0.866 ns
2         timing  end_ahead_of_idle_initd    > 0 ns       1 ns
2         timing  initr_width                20 to 60 ns  27.3 ns
2         timing  initr_hold_max             <= 0.1 VDD   3.33e-06 V
2         timing  rpr_hold_min               >= 0.9 VDD   1.98 V
2         cal     cycles                     <= 160       13
2         cal     cal_fail                   0            0
2         cal     iref_over_leak             >= 1.5       576
2         cal     iref_over_bound            <= 1         0.333
3         slice   v_start_ratio              >= 0.67      0.827
3         slice   t_sense_ns                 <= 200 ns    0.528 ns
3         slice   bl_min                     >= -0.3 V    -0.0323 V
3         slice   read_errors                0            0
3         timing  initd_width                20 to 60 ns  43.9 ns
3         timing  rpd_after_initd            >= 2 ns      6.43 ns
3         timing  rpd_fall_after_initd_rise  > 0 ns       0.295 ns
3         timing  end_ahead_of_initd         > 0 ns       1.33 ns
3         timing  end_ahead_of_idle_initd    > 0 ns       1.39 ns
3         timing  initr_width                20 to 60 ns  44.4 ns
3         timing  initr_hold_max             <= 0.1 VDD   1.71e-06 V
3         timing  rpr_hold_min               >= 0.9 VDD   1.5 V
3         cal     cycles                     <= 160       13
3         cal     cal_fail                   0            0
3         cal     iref_over_leak             >= 1.5       217
3         cal     iref_over_bound            <= 1         0.333
4         slice   v_start_ratio              >= 0.67      0.862
4         slice   t_sense_ns                 <= 200 ns    0.878 ns
4         slice   bl_min                     >= -0.3 V    -0.0334 V
4         slice   read_errors                0            0
4         timing  initd_width                20 to 60 ns  43.9 ns
4         timing  rpd_after_initd            >= 2 ns      6.43 ns
4         timing  rpd_fall_after_initd_rise  > 0 ns       0.295 ns
4         timing  end_ahead_of_initd         > 0 ns       1.33 ns
4         timing  end_ahead_of_idle_initd    > 0 ns       1.39 ns
4         timing  initr_width                20 to 60 ns  44.4 ns
4         timing  initr_hold_max             <= 0.1 VDD   1.71e-06 V
4         timing  rpr_hold_min               >= 0.9 VDD   1.5 V
4         cal     cycles                     <= 160       13
4         cal     cal_fail                   0            0
4         cal     iref_over_leak             >= 1.5       217
4         cal     iref_over_bound            <= 1         0.333
5         slice   v_start_ratio              >= 0.67      0.85
5         slice   t_sense_ns                 <= 200 ns    1.2 ns
5         slice   bl_min                     >= -0.3 V    -0.0529 V
5         slice   read_errors                0            0
5         timing  initd_width                20 to 60 ns  21.3 ns
5         timing  rpd_after_initd            >= 2 ns      2.9 ns
5         timing  rpd_fall_after_initd_rise  > 0 ns       0.175 ns
5         timing  end_ahead_of_initd         > 0 ns       0.72 ns
5         timing  end_ahead_of_idle_initd    > 0 ns       0.732 ns
5         timing  initr_width                20 to 60 ns  21.2 ns
5         timing  initr_hold_max             <= 0.1 VDD   2.25e-06 V
5         timing  rpr_hold_min               >= 0.9 VDD   1.98 V
5         cal     cycles                     <= 160       13
5         cal     cal_fail                   0            0
5         cal     iref_over_leak             >= 1.5       556
5         cal     iref_over_bound            <= 1         0.333
6         slice   v_start_ratio              >= 0.67      0.846
6         slice   t_sense_ns                 <= 200 ns    1.13 ns
6         slice   bl_min                     >= -0.3 V    -0.0461 V
6         slice   read_errors                0            0
6         timing  initd_width                20 to 60 ns  28 ns
6         timing  rpd_after_initd            >= 2 ns      3.59 ns
6         timing  rpd_fall_after_initd_rise  > 0 ns       0.205 ns
6         timing  end_ahead_of_initd         > 0 ns       0.932 ns
6         timing  end_ahead_of_idle_initd    > 0 ns       0.953 ns
6         timing  initr_width                20 to 60 ns  27.9 ns
6         timing  initr_hold_max             <= 0.1 VDD   2.33e-06 V
6         timing  rpr_hold_min               >= 0.9 VDD   1.98 V
6         cal     cycles                     <= 160       13
6         cal     cal_fail                   0            0
6         cal     iref_over_leak             >= 1.5       101
6         cal     iref_over_bound            <= 1         0.333
7         slice   v_start_ratio              >= 0.67      0.832
7         slice   t_sense_ns                 <= 200 ns    3.45 ns
7         slice   bl_min                     >= -0.3 V    -0.0471 V
7         slice   read_errors                0            0
7         timing  initd_width                20 to 60 ns  28.1 ns
7         timing  rpd_after_initd            >= 2 ns      3.53 ns
7         timing  rpd_fall_after_initd_rise  > 0 ns       0.235 ns
7         timing  end_ahead_of_initd         > 0 ns       0.834 ns
7         timing  end_ahead_of_idle_initd    > 0 ns       0.806 ns
7         timing  initr_width                20 to 60 ns  28.4 ns
7         timing  initr_hold_max             <= 0.1 VDD   3.46e-06 V
7         timing  rpr_hold_min               >= 0.9 VDD   1.98 V
7         cal     cycles                     <= 160       13
7         cal     cal_fail                   0            0
7         cal     iref_over_leak             >= 1.5       552
7         cal     iref_over_bound            <= 1         0.333
8         slice   v_start_ratio              >= 0.67      0.858
8         slice   t_sense_ns                 <= 200 ns    0 ns
8         slice   bl_min                     >= -0.3 V    -0.0356 V
8         slice   read_errors                0            0
8         timing  initd_width                20 to 60 ns  47.7 ns
8         timing  rpd_after_initd            >= 2 ns      8.69 ns
8         timing  rpd_fall_after_initd_rise  > 0 ns       0.336 ns
8         timing  end_ahead_of_initd         > 0 ns       1.78 ns
8         timing  end_ahead_of_idle_initd    > 0 ns       1.91 ns
8         timing  initr_width                20 to 60 ns  47.6 ns
8         timing  initr_hold_max             <= 0.1 VDD   1.09e-06 V
8         timing  rpr_hold_min               >= 0.9 VDD   1.5 V
8         cal     cycles                     <= 160       13
8         cal     cal_fail                   0            0
8         cal     iref_over_leak             >= 1.5       719
8         cal     iref_over_bound            <= 1         0.333
10        slice   v_start_ratio              >= 0.67      0.852
10        slice   t_sense_ns                 <= 200 ns    0 ns
10        slice   bl_min                     >= -0.3 V    -0.0348 V
10        slice   read_errors                0            0
10        timing  initd_width                20 to 60 ns  47.4 ns
10        timing  rpd_after_initd            >= 2 ns      7.93 ns
10        timing  rpd_fall_after_initd_rise  > 0 ns       0.355 ns
10        timing  end_ahead_of_initd         > 0 ns       1.67 ns
10        timing  end_ahead_of_idle_initd    > 0 ns       1.69 ns
10        timing  initr_width                20 to 60 ns  47 ns
10        timing  initr_hold_max             <= 0.1 VDD   1.2e-06 V
10        timing  rpr_hold_min               >= 0.9 VDD   1.5 V
10        cal     cycles                     <= 160       13
10        cal     cal_fail                   0            0
10        cal     iref_over_leak             >= 1.5       758
10        cal     iref_over_bound            <= 1         0.333
11        slice   v_start_ratio              >= 0.67      0.843
11        slice   t_sense_ns                 <= 200 ns    1.29 ns
11        slice   bl_min                     >= -0.3 V    -0.0335 V
11        slice   read_errors                0            0
11        timing  initd_width                20 to 60 ns  50.3 ns
11        timing  rpd_after_initd            >= 2 ns      7.38 ns
11        timing  rpd_fall_after_initd_rise  > 0 ns       0.345 ns
11        timing  end_ahead_of_initd         > 0 ns       1.62 ns
11        timing  end_ahead_of_idle_initd    > 0 ns       1.61 ns
11        timing  initr_width                20 to 60 ns  50 ns
11        timing  initr_hold_max             <= 0.1 VDD   1.72e-06 V
11        timing  rpr_hold_min               >= 0.9 VDD   1.5 V
11        cal     cycles                     <= 160       13
11        cal     cal_fail                   0            0
11        cal     iref_over_leak             >= 1.5       568
11        cal     iref_over_bound            <= 1         0.333
12        slice   v_start_ratio              >= 0.67      0.848
12        slice   t_sense_ns                 <= 200 ns    1.96 ns
12        slice   bl_min                     >= -0.3 V    -0.0525 V
12        slice   read_errors                0            0
12        timing  initd_width                20 to 60 ns  23.5 ns
12        timing  rpd_after_initd            >= 2 ns      3.29 ns
12        timing  rpd_fall_after_initd_rise  > 0 ns       0.207 ns
12        timing  end_ahead_of_initd         > 0 ns       0.868 ns
12        timing  end_ahead_of_idle_initd    > 0 ns       0.862 ns
12        timing  initr_width                20 to 60 ns  24 ns
12        timing  initr_hold_max             <= 0.1 VDD   2.99e-06 V
12        timing  rpr_hold_min               >= 0.9 VDD   1.98 V
12        cal     cycles                     <= 160       13
12        cal     cal_fail                   0            0
12        cal     iref_over_leak             >= 1.5       572
12        cal     iref_over_bound            <= 1         0.333
13        slice   v_start_ratio              >= 0.67      0.838
13        slice   t_sense_ns                 <= 200 ns    1.99 ns
13        slice   bl_min                     >= -0.3 V    -0.0468 V
13        slice   read_errors                0            0
13        timing  initd_width                20 to 60 ns  27.9 ns
13        timing  rpd_after_initd            >= 2 ns      3.57 ns
13        timing  rpd_fall_after_initd_rise  > 0 ns       0.221 ns
13        timing  end_ahead_of_initd         > 0 ns       0.935 ns
13        timing  end_ahead_of_idle_initd    > 0 ns       0.944 ns
13        timing  initr_width                20 to 60 ns  27.9 ns
13        timing  initr_hold_max             <= 0.1 VDD   2.51e-06 V
13        timing  rpr_hold_min               >= 0.9 VDD   1.98 V
13        cal     cycles                     <= 160       13
13        cal     cal_fail                   0            0
13        cal     iref_over_leak             >= 1.5       421
13        cal     iref_over_bound            <= 1         0.333
========  ======  =========================  ===========  ==========

Failures and misses
-------------------

None.
