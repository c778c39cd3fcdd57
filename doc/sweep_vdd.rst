Supply and read-period sweeps
=============================

Made by ``make sweep-vdd`` (benches/sweep_vdd.py) at tt on the extracted slice. Each point is one ``signoff sim signoff/vicra.toml BENCH --corner tt --at ...`` run, and its log is in build/sweep. The data are in doc/sweep_vdd.csv, whose last column names the run of each point (commit 537ed7e, commit 6902ea1, commit d1bb39b, commit f615f66).

First failing supply
--------------------

The byte bench reads A5, 5A, FF and 00 after calibration, at 1 MHz and at 125 kHz, from 1.5 V down in 0.05 V steps until two points fail at each rate.

- 1 MHz: first failing supply 0.95 V.
- 125 kHz: first failing supply 0.85 V.

=======  ===============  =================  ===
VDD (V)  errors at 1 MHz  errors at 125 kHz  run
=======  ===============  =================  ===
1.50     0                0                  ok 
1.45     0                0                  ok 
1.40     0                0                  ok 
1.35     0                0                  ok 
1.30     0                0                  ok 
1.25     0                0                  ok 
1.20     0                0                  ok 
1.15     0                0                  ok 
1.10     0                0                  ok 
1.05     0                0                  ok 
1.00     0                0                  ok 
0.95     72               0                  ok 
0.90     72               0                  ok 
0.85     72               32                 ok 
0.80     72               32                 ok 
0.75     72               32                 ok 
=======  ===============  =================  ===

Current against supply
----------------------

Current per bit reading 00 and FF at 1 MHz and at 125 kHz. The equation is the specification's I_R = I_ref + VDD·C_R/T with I_ref at the calibrated code.

=======  ===========  ====  ================  ==========  =============  ===
VDD (V)  period (us)  word  transistors (uA)  model (uA)  equation (uA)  run
=======  ===========  ====  ================  ==========  =============  ===
1.00     1.0          00    0.2163            0.2178      0.1505         ok 
1.00     1.0          FF    0.2112            0.1394      0.1505         ok 
1.00     8.0          00    0.03591           0.03602     0.03608        ok 
1.00     8.0          FF    0.02827           0.02699     0.03608        ok 
1.20     1.0          00    0.2619            0.2616      0.177          ok 
1.20     1.0          FF    0.1663            0.1674      0.177          ok 
1.20     8.0          00    0.04315           0.04148     0.03943        ok 
1.20     8.0          FF    0.03034           0.03044     0.03943        ok 
1.50     1.0          00    0.328             0.3282      0.2164         ok 
1.50     1.0          FF    0.2093            0.2113      0.2164         ok 
1.50     8.0          00    0.04987           0.04981     0.0444         ok 
1.50     8.0          FF    0.03822           0.03631     0.0444         ok 
1.80     1.0          00    0.4103            0.396       0.2559         ok 
1.80     1.0          FF    0.2539            0.2567      0.2559         ok 
1.80     8.0          00    0.06007           0.05831     0.04936        ok 
1.80     8.0          FF    0.04459           0.04243     0.04936        ok 
1.98     1.0          00    0.4547            0.4376      0.2796         ok 
1.98     1.0          FF    0.281             0.285       0.2796         ok 
1.98     8.0          00    0.06581           0.06353     0.05233        ok 
1.98     8.0          FF    0.04854           0.04629     0.05233        ok 
=======  ===========  ====  ================  ==========  =============  ===

Current against read period
---------------------------

Current per bit at 1.8 V reading 00 and FF at each read period, taken in the model bench's slow window, and at 1 us in its 1 MHz window, where each word follows a read of the same word. In the slow window FF follows a read of 00.

=======  ===========  ====  ================  ==========  =============  ===
VDD (V)  period (us)  word  transistors (uA)  model (uA)  equation (uA)  run
=======  ===========  ====  ================  ==========  =============  ===
1.80     1.0          00    0.4103            0.396       0.2559         ok 
1.80     1.0          FF    0.2539            0.2567      0.2559         ok 
1.80     1.5625       00    0.2661            0.2571      0.1709         ok 
1.80     1.5625       FF    0.1827            0.1706      0.1709         ok 
1.80     2.0          00    0.2102            0.203       0.1379         ok 
1.80     2.0          FF    0.146             0.1371      0.1379         ok 
1.80     4.0          00    0.1101            0.1065      0.07887        ok 
1.80     4.0          FF    0.07905           0.0748      0.07887        ok 
1.80     8.0          00    0.06007           0.05831     0.04936        ok 
1.80     8.0          FF    0.04459           0.04243     0.04936        ok 
=======  ===========  ====  ================  ==========  =============  ===
