Design failures
===============

Each entry is a failure met while building vicra, with its cause and the fix.

Reading capacitor measured 15% low
----------------------------------
The cal bench first read C_R as 106.7 fF at tt (signoff sim, schematic), against
124.8 fF from the kit's model. The charge was integrated from the bit-line current at the output points,
and with a 10 ns output step the coupling spike of the RP edge fell between
points. The charge is now integrated by the simulator itself (a current-controlled
source into a 1 F capacitor), which gives 124.8 fF in the same run. The current bench measures
the supply charge the same way.

Measures evaluated twice
------------------------
``.meas ... param=`` lines in the current and margin decks printed their value and
then ``failed`` on a second evaluation, so the figure was void. Every measure that a
figure rests on now runs in the control section after the transient.

Trip read on a falling ramp
---------------------------
The margin bench first forced the bit line down through the sensing inverter's trip.
The inverter's delay at ss_cold made the latch node flip about 80 mV below the DC
trip, so the margin read high. The ramp now rises, so the delay reads the trip high
and the margin errs low.

Logic pfets leaking at ff_hot
-----------------------------
In block runs of the timing block (schematic), a 0.84/0.15 um pfet_01v8 leaked
21 nA at ff_hot, so the block drew 0.7 to 0.8 uA of static current. The logic pfets of vicra_timing are drawn at L = 0.2 um,
where the same device leaks 0.07 nA.

INIT pulse of 2 ns
------------------
The first pulse generator used a stack of long-channel tail devices. The charge of
the inner channels discharged the timed node at once and the pulse was 2 ns long.
One long tail (0.42/18 um) into the gate of a long-channel inverter gives 25 to
55 ns over the corners (block runs of the timing block, schematic).

RP fall against the reset device
--------------------------------
A fast RP fall couples the bit line below ground before MN can hold it. The RP
driver's pull-down is 0.42/1 um, which gives a fall of several ns. MN stays at
1 um, so its leakage onto the bit line stays small. The lowest bit line in CI's
byte runs (schematic) was -0.05 V.

Co-simulation library built from a failed compile
--------------------------------------------------
ngspice's vlnggen script exits with 0 when Verilator fails, and an old library
stayed in place. The make rule deletes the library first and checks that a new one
exists.

Controller vectors reversed
---------------------------
d_cosim connects each vector most significant bit first. The decks list the
controller's inputs as ``[qr q7 ... q0 rd rst_n clk]`` and its outputs from
``dout7`` down to ``act_d``.

Replica column without its cell model
-------------------------------------
signoff refused the replica column's schematic because ``fgcell`` was defined only
in the benches. The replica column includes the bench's cell model.

Margin measured on a refused read
---------------------------------
The first mismatch run of the margin bench (signoff run, ss_cold, schematic) gave
-362 to -389 mV over its 30 samples. Its
reads were requested at rises 15 and 16, but calibration ends at rise 15, so the
first request was refused and the strobe that the bench took was that of the
probe's own read, with the bit line forced to 0.2 VDD. The reads now come at rises
17 and 18, and the bench prints no margin unless the strobe falls in the first
read. The worst of 30 samples is now 644 mV (CI's signoff run, schematic).

Trip spread under mismatch
--------------------------
In 30-sample DC runs of copies of the sensing inverter and INV1 (block decks,
schematic), the trip reached 0.346 VDD
at sf_hot and 0.458 VDD at fs_cold, just outside the 0.35 to 0.45 VDD that the
plan aims at. M3 and M6 are 0.42/0.6 and 0.42/0.5 um. No fix is made yet,
because the '1' margin row holds with 444 mV to spare over its 30 samples; a
larger M3/M6 would cut the spread at the cost of load on the bit line.

Slice pfets leaking at ff_hot
-----------------------------
An idle slice (INIT high, RP low, EN low) drew 26.8 nA at ff_hot in a transient of
the slice's schematic, with either latch state. Its 0.15 um pfets (the RP driver,
M2, M4, the gate S pfet, INV2 to INV4 and the DAC switches) leak where they are
off. They are drawn at 0.2 um now, and the same run gives 0.42 nA. The slice
bench prints the idle current of the extracted slice at every corner
(slice.i_idle_na), 0.43 nA at ff_hot in its first run.

Sensing time of a '0' that never rises
--------------------------------------
On the extracted slice at sf_hot, and in the byte at 1.2 V, the erased cell
discharged the line while RP was still rising, so a '0' peaked at 0.16 to
0.22 VDD and never crossed the sensing level. The byte checker then charged the
whole cycle (7869 ns at 1.2 V) and the slice bench's crossing measure failed. Both
now time a '0' from RP's rise to the line's last fall through the level, and a
line that never reaches it is sensed at once.

The first crossing runs (``python3 tests/crossings.py``, schematic) gave no
sensing time at sf, 1.5 V, 0 C and at tt, 1.5 V, 0 C, where the slice
read deck's '0' peaked at 0.235 V and 0.506 V, below its fixed 0.63 V level. The
deck now takes its levels from the supply and times a '0' in the same way, and
the rerun met every limit at every crossing.

Comparisons in the control section
----------------------------------
The first slice bench wrote ``<`` and ``>`` in ``let`` lines, which ngspice's
control language reads as redirections, so two figures were void. The bench uses
``lt``, ``gt``, ``minimum`` and ``maximum``.

Charge integrator starting at kilovolts
---------------------------------------
The cal bench's first C_S run read 0 fF of coupling on a whole slice. The slice's
line is held at ground by a source whose current is integrated into 1 F, and the
line's few pA of leakage at the operating point set the integrator's node to
5 kV through its 1e15 ohm bleed, where a 0.2 pC step is below double precision.
The node now starts from zero (``.ic``) and the charge is taken across RP's rise.

Keeper fault that kept
----------------------
The first planted keeper fault put M2's gate on BL. The known-answer case still
passed with code 5 and read its leaking '1' at 125 kHz, because M2 with its gate
on the line turns on as the line droops and holds it by itself. The planted slip
is now M2's gate on its well net VDD, which keeps M2 off. In a run of the
known-answer case on a patched copy (schematic, tt), LIM stayed at VDD, the
replica's '1' fell to ground within 5 us at every code, calibration had reached
only code 10 when the run ended at 124 us, and the leaking data '1' read as 0. The
case now also fails on a calibration that has not ended.

Run time over budget with the extracted slice
---------------------------------------------
The first CI run on the extracted slices (commit b743ef5, .ci/run on a fresh
clone) printed 10,653 s of ngspice time for its benches and took 2573 s of wall time, against 10,000 s and
30 minutes. The margin bench alone took 6915 s, 165 to 286 s a sample, and the
keeper fault ran the known-answer case's two 124 us decks one after the other,
twice. ngspice now solves with KLU, the margin bench takes its trip in the read
that takes its '1', the known-answer case stops its 1 MHz clock at rise 80 in place
of 100 and runs its decks side by side. The next CI run
(commit 78ce09d) took 7488 s and 1315 s, with no byte figure moved.

A '1' charged as a '0' in the model
-----------------------------------
The first model charged every read VDD·(C_R + C_P) and added the keeper's charge
for a '1'. The model bench (signoff sim, extracted slice) then read FF 63% high at
1 MHz and 45% high at 125 kHz at tt, 78% and 53% at ss_cold, while 00 agreed
within 4%. The transistors draw less for a '1' than for a '0'. RP's driver holds
C_R's bottom plate at VDD while the keeper lifts the line, so the keeper's charge
into C_R flows back into VDD through the driver's pfet. At the next INIT the reset
device empties the line while RP falls slowly, and only part of C_R, about 0.24
C_R, is recharged from VDD. The model now charges a '1' C_R(VDD - V_start) at RP's
rise, the C_S share of the keeper's charge, and c_init·V_end at INIT, with c_init
taken from the timing block's run with four slices reading '1'. In the CI run of
commit f6b6454 the worst of the four errors was 4.4 to 5.3% over the five corners.

Late read pulse stopped the byte check
--------------------------------------
The supply sweep's byte run at 0.95 V ended without figures, because RP rose
after the clock fall that strobes a 1 MHz read and the check took the '0' peak over
an empty stretch. At 0.90 V RP did not rise within the 1 MHz cycle at all, and the
check stopped there too. Such a read was never sensed, so it now counts as eight
errors, and the check's tests cover both cases. The two points then gave 72
errors at 1 MHz and none at 125 kHz.

Smaller MIM against metal3 rules
--------------------------------
The first DRC of the slice with a 6 x 6 um MIM (``signoff run
signoff/vicra_sa.toml --only drc,lvs,pex``) failed capm.2b_a, capm.11, m3.3cd and
met3.3d. The smaller capacitor sat 0.6 um from BL's via stack, with LIM's metal3
beside it. LIM now leaves metal3 above the capacitor and comes down on metal2,
BL's stack moved west, and the bottom plate sits 1.5 um from BL's metal3.

Dummy DAC units in LVS
----------------------
With their gates on the units' poly, the DAC's end dummies are no longer dropped
as shorted devices, and the first ``make lvs`` of the redrawn slice found 20
pfets against 19 (the two dummies merged as parallel devices). vicra_dac's
schematic now holds the two dummies, gate on PBIAS and drain, source and bulk on
VDD.

EN ahead of INIT by less than 1 ns
----------------------------------
The first runs of the timing bench on release 1's timing block gave an EN-to-INIT
gap of 1.10 ns at tt and 0.76 ns at ff, 1.98 V, 0 C. INIT started a few gate
delays after EN's fall, with two 1 um inverters as the only delay. The clock now
reaches the pulse gate through a long-channel pair in which only the device on
the timed edge is long, and ACT is latched while the pulse is high, so EN's fall
against the pulse's start is the only race left. A first pair at L = 5 um gave
14.5 ns at ss, 1.5 V, 0 C and RP at 81.7 ns; 4.5 um gives about 4 ns at ff,
1.98 V, 0 C and 12.5 ns at ss_cold.

Coarse time step in the timing bench
------------------------------------
Capping the timing bench's step at 2 ns (to bring it near 20 s a corner) read RP
after INIT as 0.26 ns against 3.7 ns at ff_hot and moved the charge at tt by
2 fC, and a 1 ns cap still moved the gap by 0.5 ns. The deck keeps a 0.5 ns cap,
and takes 27 to 31 s a corner.

Margin deck held at trtol 1 by the co-simulation
------------------------------------------------
The margin deck took 50 to 55 s a sample at ss_cold on the schematic, with 3,252
accepted and 984 rejected time points over 19 us, about 70 points in a quiet
half-cycle where a 50 ns step needs 10. d_cosim reduces trtol to 1 for the whole
run ("Reducing trtol to 1 for xspice 'A' devices"). The margin deck sets
``xtrtol=7``, which took a sample from 54.1 s to 24.2 s and moved its margin by 2 to
3 mV. That was one sample only, and on others trapezoidal integration at trtol 7
moved the margin by up to 243 mV (see the next entry). The byte, current and model
decks stay at trtol 1: at ``xtrtol=7`` the model bench's integrated supply charge
moved by -13% to +162%, and the byte deck's sensing time and '0' peak moved (2.25
to 0 ns, 1.06 to 0.59 V at tt). With the
extracted slices the 30 samples at ss_cold took 40 to 87 s each, 1,950 s in all
(``signoff sim signoff/vicra.toml margin --corner ss_cold``), against 4,296 s in
release 1.

Margin deck ringing under trapezoidal integration
-------------------------------------------------
In the CI run of the design review's case E5, the margin deck ran trapezoidal
integration at ``xtrtol=7``, and at ss_cold the bit lines, RPD and INITD
alternated from one time point to the next after RP's rise (RPD 1.213, 1.606,
1.425, 1.542 V). Trapezoidal integration does not damp such an alternation, and at
the relaxed trtol the step control let it stand on these stiff nodes. Rerun from
that run's own decks with signoff's .spiceinit, sample 20 read 295.7 mV as in CI,
498.4 mV at trtol 1 and 495.9 mV under gear at trtol 7, and sample 13 read 758.6 mV
in CI against 515.4 mV under gear (Design review, case E5).

Gear stops the ringing, but at a relaxed trtol it still takes few enough points on
RP's rise to leave every '1' of a sample a few mV low, which the margin keeps until
the strobe. The reference below is trapezoidal integration at trtol 1 with
reltol 1e-4, because at the default reltol it read sample 8 at ss_cold 6.4 mV
low (344.4 mV); gear at trtol 1 and reltol 1e-4 agreed with it within 0.1 mV on
samples 8 and 25. Margins in mV, on the mismatch samples' own seeds:

=======  ======  =============  =============  =============  =========
Corner   Sample  Gear, trtol 7  Gear, trtol 2  Gear, trtol 1  Reference
=======  ======  =============  =============  =============  =========
ss_cold  3       348.5          348.1          353.0          353.9
ss_cold  8       347.0          350.5          351.0          350.8
ss_cold  25      374.3          378.8          379.0          379.1
fs_hot   8       232.1          239.8          238.1          237.7
fs_hot   25      266.3          271.8          271.2          270.9
=======  ======  =============  =============  =============  =========

The trtol 7 column comes from ``signoff sim signoff/vicra.toml margin`` on commit
f982bd1, the trtol 2 column from the same on commit c3d3828 at ss_cold and from
f982bd1's decks rerun with ``xtrtol=2`` at fs_hot, the trtol 1 column from
``signoff sim`` on commit 318bc58, and the reference from the decks rerun as
``tests/solver_check.py margin`` does. The margin deck now runs gear at the trtol
of 1 that d_cosim sets. On commit 318bc58 the 30 samples read 348.0
to 379.0 mV at ss_cold and 238.1 to 271.2 mV at fs_hot, and the worst and best
samples (28 and 25 at ss_cold, 8 and 25 at fs_hot) agree with the reference within
0.4 mV. Run side by side on one sample, gear at trtol 1 took 1.7 (ss_cold) to 2.0
(fs_hot) times the ngspice time of gear at trtol 7. The whole bench took 3,138 s
at ss_cold and 2,385 s at fs_hot, against 842 s and 1,635 s at trtol 7 on commit
f982bd1, but the host carried other jobs, which moved one sample's time by up to
two times between runs.

Byte, current and model decks under trapezoidal integration
------------------------------------------------------------
Rerun once under gear, the byte, current and model benches moved beyond their
printed resolution at ss_cold or fs_hot. The byte at ss_cold read 8 bits wrong
under trapezoidal integration (the first A5 at 1 MHz and the 5A at 125 kHz both
read FF). In the A5 read, bit 1 latched its '0' correctly, but the closed latch
flipped to '1' about 70 ns after the rise that ends the read, as the next read's RP
rose and before DOUT took Q at the clock fall (the deck saves Q of bits 0 and 1
only). Under gear, and at reltol 1e-4 under either method, no bit was wrong. Gear
also came nearer the reltol 1e-4 runs on the read current at fs_hot and on the
model's worst error at ss_cold, so the three benches now run gear.

======================================  =======  ===========  ========  ===========
Figure                                  Corner   Trapezoidal  Gear      Reltol 1e-4
======================================  =======  ===========  ========  ===========
Byte, bits read wrong                   ss_cold  8            0         0
Byte, lowest '1' at decision (V)        ss_cold  1.088        1.094     1.094
Byte, lowest '1' at decision (V)        fs_hot   0.9989       1.006
Byte, highest '0' after RP (V)          ss_cold  0.5152       0.5183    0.5151
Byte, lowest bit line (V)               ss_cold  -0.04993     -0.04422  -0.04617
Byte, lowest bit line (V)               fs_hot   -0.03786     -0.0324
Byte, sensing time (ns)                 fs_hot   2.411        2.426
Byte at 1.2 V, lowest '1' (V)           ss_cold  0.8773       0.8834
Byte at 1.2 V, lowest '1' (V)           fs_hot   0.8122       0.8105
Current a bit (uA)                      ss_cold  0.240073     0.240035
Current a bit (uA)                      fs_hot   0.212738     0.212359  0.212179
Current a bit, 640 kHz (uA)             ss_cold  0.154708     0.154578
Current a bit, 640 kHz (uA)             fs_hot   0.137522     0.137360
Model, worst error (%)                  ss_cold  5.176        6.067     6.078
Model, worst error (%)                  fs_hot   4.870        5.015
Model, FF at 1 MHz on transistors (uA)  ss_cold  0.2461       0.2438    0.2439
======================================  =======  ===========  ========  ===========

The trapezoidal column comes from ``signoff sim`` on commits 2214d8c (byte),
5a6f279 (current) and 0422cc2 (model), the gear column from those runs' decks
rerun with ``.options method=gear`` (``tests/solver_check.py gear``), and the last
column from the same decks with ``.options reltol=1e-4``, under trapezoidal
integration for the model and the current and under both methods for the byte
(which agree within 0.7 mV). After the switch, ``signoff sim`` of the byte at
ss_cold on commit 5a6f279 and of the model at ss_cold on commit 8883776 gave the
gear column again. ``tests/solver_check.py gear`` prints every other figure. Of
those, the model's parameters moved by up to 2% (t_en_rise at fs_hot, 1.595 against
1.563 ns) and its other three errors by up to 0.49 points.

Gear took 1.2 to 1.7 times the trapezoidal ngspice time in these reruns, with
other jobs on the host:

=======  =============================  ===========  ========
Bench    Run                            Trapezoidal  Gear
=======  =============================  ===========  ========
byte     ss_cold                        99.7 s       118.1 s
byte     ss_cold, 1.2 V                 94.1 s       129.2 s
byte     fs_hot                         102.2 s      125.0 s
byte     fs_hot, 1.2 V                  111.8 s      143.4 s
current  ss_cold                        83.5 s       130.2 s
current  ss_cold, 1.5 V, 640 kHz        79.9 s       132.1 s
current  fs_hot                         65.7 s       88.4 s
current  fs_hot, 1.5 V, 640 kHz         74.2 s       98.1 s
model    ss_cold                        69.4 s       94.8 s
model    fs_hot                         75.6 s       93.7 s
=======  =============================  ===========  ========

Trip timed to the solver's steps
--------------------------------
In release 1's margin deck Q's edge fell between points 30 to 50 ns apart, so the
trip read from the probe's ramp depended on the step (0.679 V at trtol 1 against
0.635 V at trtol 7, ss_cold, schematic). The ramp now has a corner every 5 ns from
0.3 to 0.52 VDD, which sets breakpoints, and the two trips agree within 0.2 mV.

Rest current from a latch settled midway
----------------------------------------
The first rest-current table of the model (a DC sweep of BL through a whole slice
with EN low) read the closed latch settled midway at the operating point, about
4.3 uA at BL = 0 at fs_hot, and the model's FF current came out at -1621%. The
sweep now takes the keeper alone with EN low and the output stage enabled, and the
rerun gave 2.4% at fs_hot (schematic).

Replica line on the data slice's C_R in the model
-------------------------------------------------
With the replica slice on its own 125 fF C_R, the model bench still took C_SR from
the data slice's C_R, so the replica line's V_start matched but its slope used
117 fF in place of about 190 fF (model bench at tt, extracted slices). The model
now takes the replica slice's own coupling, measured in its block run, as c_r_r.

Read charge over its budget
---------------------------
The first cut of release 2 read 00 at tt, 1.8 V, 1 MHz for 0.2912 uA a bit
against the 0.28 uA budget, and 0.1564 uA against 0.15 uA at 1.5 V and 640 kHz
(``signoff sim signoff/vicra.toml current --corner tt``, extracted slices). The
model bench's block runs split the '0' read into C_R's coupling 79.7 fF, the
slice's devices 21.2 fF, the timing block 54.5 fF and IREF's share. The timing
block had grown with the 3 ns EN-to-INIT delay and with the drawn slices' wire,
about 6 fF a line a slice against the 3.3 fF estimate. In the second attempt the
long-channel delay devices whose gates switched every cycle became current-starved
stages whose long tail has its gate at the rail, and the register pass pfets, the
clock buffer and the strobe gates' pfets were sized to their loads. The timing
block's own bench fell from 96.9 to 81.8 fC a bit at tt and the current row to
0.2828 uA and 0.1519 uA, still 1% over both budgets. Both rows stay pending.

The third attempt moved the bias to one diode unit at an IREF of 20 nA, one LSB,
so the static current falls by 60 nA, 7.5 nA a bit. PBIAS settles more slowly on
its 135 DAC gates: a unit's current comes within 1% of its final value 47 to 55 us
after a 0.5 us supply ramp at the five corners (the bias power-up deck of the block
tests, schematic), against about 12 us before, so RST_N must now follow IREF by
60 us. ``signoff sim signoff/vicra.toml current --corner tt`` then gave 0.2754 uA a
bit at 1 MHz and 0.1444 uA at 1.5 V and 640 kHz. Both rows are met, and the
low-power row is 3.7% under its budget. The 1 MHz row is 1.7% under, short of the
3% that release 3 needs for its larger C_R.

A pulse tail with less gate area on the INIT chain's timing node was tried in the
timing cycle deck at tt and at two crossings (ss, 1.5 V, 0 C, low R and C, and
ff, 1.98 V, 0 C), and none was kept. The timing node is recharged through XA1 for
13.0 fC a bit at tt, and the pulse width is the tail's resistance times that node's
capacitance, with the tail already at the longest length the ss model accepts.
Halving the pfet of the first chain inverter saved 3.9 fC a bit of the block but
shortened the pulse by 10%, below 20 ns at ff, 1.98 V, 0 C. A pfet tail with the
same chain gives 2.5 times the width, so the node can carry half the gate area
(6.6 fC a bit at tt), but its width moves far more with the supply: 70.5 ns at the
slow crossing against 19.4 ns at the fast one. Two nfet tails in series with the
smaller inverter gave 35.2 ns at tt and 23.4 ns at the fast crossing, but 67.6 ns at
the slow one. The present chain spans 21.3 to 56.4 ns, a ratio of 2.65 in a window
of 3, so a cut of this kind needs a tail whose current follows the supply less. A
tail mirrored from PBIAS would give a current set by IREF, but INIT would then
stretch to the clock fall until PBIAS settles, about 50 us after power-up.

The third attempt's figures were measured on a bias that had not settled. Every
bench that builds the macro ramped VDD, V_CG and IREF in 0.5 us and released RST_N
2 us later, so calibration and the current window ran with the DAC nearly off. A
probe unit added to a copy of the current bench's deck at tt on commit f982bd1
carried 0.22 nA at the release, 0.05 nA on average through calibration and 0.31 nA
over the window (21 to 29 us), against 20.0 nA settled.

The benches now hold the supplies and IREF at their final values from t=0, so each
run starts from the operating point. Nodesets also start the timing block's
registers and latches as a clock rise in reset leaves them. In the probe deck
without them the first clock rise flipped the registers and moved PBIAS by 1.3 mV,
still 1.7% of a unit's current at the release. With both, the probe unit carried
20.005 nA at the release on commit 5054703, the settled figure of the bias power-
up deck at tt, with PBIAS 895.6 mV below VDD in both. It averaged 20.01 nA through
calibration and 19.79 nA over the window, where each read's edges kick PBIAS.

On commit 5054703 ``signoff sim signoff/vicra.toml current --corner tt`` gave
0.2753 uA a bit at 1 MHz and 0.1444 uA at 1.5 V and 640 kHz, as in the third
attempt, so both rows stay met. A read of 00 draws no keeper current, because M2
turns off once the line falls below INV1's trip, and the budget rows do not depend
on I_ref. The reads of a '1' do. The byte and model benches at tt, run on commit
f982bd1 and then on 5054703, moved the lowest '1' at the decision from 0.700 to
0.800 VDD and the FF read at 1 MHz from 0.2539 to 0.2655 uA a bit, which took that
read's model error from 3.9% to -0.7%.

A '1' emptied by the next row before INIT
-----------------------------------------
At ss_cold the model read FF at 1 MHz 18.1% low (0.2215 against 0.2703 uA a bit,
CI run of commit 868e2b0), while every other read was within 5.4%. The byte of the
model bench changes the word line 5 to 6 ns after the CLK rise that ends a read,
which the read contract allows once EN has fallen, but INIT rises only about
13 ns after that rise at ss_cold. The erased cells of the next row then empty
each '1' while RP is still high, and the RP driver refills C_R from VDD for what
the line loses. The model now takes the CLK-rise-to-INIT time from the lines run
of the model bench (t_init_ns) and charges C_R times the drop of a '1' whose next
selected cell is erased, with c_init applied to the level that is left when INIT
rises. ``signoff sim signoff/vicra.toml model --corner ss_cold`` on commit 2a8e6f3
gave 3.19% as its worst error and -1.58% for FF at 1 MHz (0.2660 against
0.2703 uA), with t_init 12.85 ns and 115.9 fC a bit for the row change.

DOUT taken from a transparent latch
-----------------------------------
vicra_ctrl registered Q into DOUT at the CLK rise that ends a read, but EN falls
and closes the latch only 0.98 ns (ff_hot) to 1.64 ns (ss_cold) after that rise.
A line near the trip at the rise could reach DOUT mid-rail or differ from what the
latch then holds, and the flow's input delay on Q (settled by 600 ns after the
rise) did not describe a Q that moves after the capture edge. DOUT now takes Q at
the CLK fall after that rise, when the latch has closed. Q must then hold until
EN rises again after that fall for a read strobed in the next cycle, 0.52 ns at
the earliest in the timing bench (ff_hot), so the flow times Q's setup and hold
against the falling edge. The schedules of the byte bench, the model bench and
the calibration cases end on a 1 MHz cycle, so that the last DOUT is taken 0.5 us
after the last rise and not 4 us.

Controller core full after the modes
------------------------------------
With RATE, PD and CAL, synthesis gave the controller 1889 um2 of cells against
1251 um2 before, and the timing repair during placement filled the 48.8 by 49.0 um
core to 94%. Clock tree synthesis then left three cells unplaced (DPL-0036) and the
flow bench stopped (``signoff sim signoff/vicra.toml flow`` with the controller of
commit cd801d2). The core is now 128 sites by 22 rows (58.9 by 59.8 um), and the
routed result fills 67% of it with no routing or antenna violation (the same
command on commit f0ddec2).

Q's hold timed at one corner
----------------------------
The flow reported Q's hold at the DOUT registers at the fast corner only, where it
was 0.371 ns. The slow corner is closer, 0.154 ns, because its clock tree and the
register's hold time are the longer ones. The timing run now reports Q's setup and
hold at both corners and the flow's figures take the worst (``signoff sim
signoff/vicra.toml flow`` on commit f0ddec2, at 1 us and at 250 ns).

Recalibration on an unsettled bias
----------------------------------
PD during a calibration restarted it at the rise that samples PD low, while PBIAS
was still settling from VDD, and a CAL kept pending through PD or PD held across
the reset release did the same. The model counts the DAC as off for t_settle
(60 us in logic.args) after PDM falls, so with 100 nA of replica leakage the codes
tested in that time all failed, and the calibration passed at code 7 and ended
with TRIM at 8 instead of 6 (the logic bench on commit 071e7da with the leaky
replica added to that case). The corners' own replica leakage is far under the
hold test's resolution of about 10 nA, so code 0 passes with no keeper and the
result stays code 1 there.

The controller now counts eight hold windows (64 us) from the rise at which PDM
falls, in cycles of the RATE set at that rise: 64 at 1 MHz, 256 at 4 MHz and 8 at
125 kHz. A calibration requested in that time starts at once on the pins (CAL_DONE
low, TRIM at 0, RD ignored, DOUT held), and its first replica step comes when the
count has run out. Reads do not wait, and a reset clears the count. t_settle must
stay under the 64 us. The logic bench now stops a calibration with PD at every
RATE, the leaky replica included, and fails any replica read that starts before
the model's bias has settled. ``signoff sim signoff/vicra.toml logic`` on commit
a3cd07f gave no failure, with TRIM 6 for the leaky replica after PD as without
it. CAL_DONE rose 74, 290 and 11 rises after the PD fall at RATE 0, 1 and 2 when
code 0 passes, and 209, 785 and 41 rises when every code fails.
The count adds 444 um2 of cells to the synthesised controller (2333 um2), and
``signoff sim signoff/vicra.toml flow`` on commit d1655ef routed it to 82% of the
same core with no violation, a worst setup slack of 21.53 ns and a worst hold
slack of 0.1175 ns over 1 us and 250 ns.

The power-down bench then measured PBIAS settling 59.4 to 68.2 us after PD falls,
to 1% of a DAC unit's current (``signoff sim signoff/vicra.toml pd`` at the five
corners on commit 1abb24f), longer than the 64 us wait at tt, ss_cold and sf_cold.
The wait is now twelve hold windows (96 us), 96, 384 and 12 cycles, and t_settle in
logic.args is the slowest corner's 68.2 us. The logic bench then gave no failure
(``python3 tests/logic_bench.py`` on the tree of this note), with CAL_DONE 106, 418
and 15 rises after the PD fall at RATE 0, 1 and 2 when code 0 passes, and 241, 913
and 45 when every code fails. The flow routed the controller with no violation, a
worst setup slack of 21.86 ns and a worst hold slack of 0.162 ns over 1 us and 250
ns (``signoff sim signoff/vicra.toml flow`` on the same tree).

The first clean-clone CI run after that change stopped in ``make build``. Verilator
treats a width warning as an error in the controller's library build, and the load
of the wait count added a 10-bit difference to an 8-bit concatenation. Icarus, the
logic bench and the flow had taken it without a word. Every term of the sum is now
written at 10 bits, and ``make build`` builds the library on the commit that
carries this note.

4 MHz reads at 1.2 V
--------------------
Every 4 MHz read of the byte bench was wrong in its 1.2 V runs (48 bits at tt and
at ss_cold, ``signoff sim signoff/vicra.toml byte`` on commit 3ae159c), while every
1 MHz and 125 kHz read at 1.2 V was right. At 1.2 V RP rises 155 ns (tt) and 174 ns
(ss models) after the CLK rise, after the CLK fall at 125 ns that strobes a 4 MHz
read, so no line is coupled up before EN rises. At 1.5 V and ss_cold RP rises 78.4 ns after the CLK rise and
every 4 MHz read is right in the same runs. The circuit was not changed, since the
4 MHz mode is planned at the corners, inside the supply range of 1.5 to 1.98 V. The byte
checker's read_errors counts the 1 MHz and 125 kHz reads, the reads that the
specification's read_errors rows and the stretch row low_supply name, and the 4 MHz
reads are counted apart in read_errors_4mhz, which the project's own row holds at
the five corners. The 1.2 V run still reads at 4 MHz and prints its count. The
datasheet gives 4 MHz from 1.5 V up.

Power-down current read before it settled
-----------------------------------------
The first cut of the power-down bench took the supply current 2 to 6 us after IREF
stopped, and at tt its two halves read 2.27 and 1.70 nA, still falling. Lifting
PBIAS by 0.9 V couples the floating DAC drains and LIM of every slice about 0.2 V
above VDD, and the supply current reaches its floor only as they relax. A longer
run at tt with the clock stopped (500 ns step cap) gave 1.24 nA from 6 to 12 us
after IREF stopped, 0.73 nA from 22 to 42 us, 0.59 nA from 82 to 132 us and
0.556 nA from 332 to 382 us. The
window now runs from 82 to 132 us after IREF stops, and the bench stops with an
error unless its halves agree within 5% or 10 pA. ``signoff sim signoff/vicra.toml
pd --corner tt`` on commit 1abb24f gave 0.5981 and 0.5853 nA in the halves.

DAC reference taken after the trim step
---------------------------------------
The PBIAS settling time compares a DAC unit's current with its value before
power-down. Taken at PD's rise, that value read 25.7 nA at tt against 19.88 nA
through calibration, because the trim step at the calibration's last rise kicks
PBIAS just before PD, and PBIAS has not come back by the time PDM rises. The reference is now
the unit's current at the start of the run, where PBIAS is settled.

Wrong-phase pull-up escapes the current row
-------------------------------------------
With the PBIAS pull-up's gate on PDM instead of PDB, the pull-up is on while the
macro reads and off in power-down. Calibration still ends at rise 15 at code 1,
because a '1' holds for the 8 us window without keeper current, and the four
reads after power-down are right. The power-down bench gave 0.553 nA at tt (deck
of commit 1abb24f on a patched copy), inside the 1 nA row. With the pull-up held
off instead, it gave 0.561 nA, so at tt the idle channels, not the pull-up, keep
the current low once IREF has stopped. The bench now stops with an error when a
DAC unit carries less than 80% or more than 120% of IREF before power-down, which
the wrong phase trips (0.001 nA). The planted fault is the pull-up's source on
ground instead, which draws 8.006 nA at tt and fails the current row.

Run time over budget with the tests beside the sign-off
-------------------------------------------------------
The first whole CI run with the modes (commit 0fede41) summed 14,720 s of ngspice
analysis time and took 2,150 s, over the budgets of 10,000 s and 30 minutes. The
timing, cal and margin benches, which the modes left unchanged, took 1.85 to 1.97
times as long as in the CI run of commit 358ccff, and one margin sample that took
246 s in that run took 58 s when its deck ran alone on the idle machine. Eight
copies of the timing deck at once took 34 to 44 s each and twelve took 78 to 83 s,
against 23 s alone, so a deck's analysis time grows with every process that shares
the cores. CI ran ``make test`` beside the sign-off's eight jobs, and its contract
and calibration cases added up to three ngspice runs more. The tests now run at the
lowest priority, so they take only cores that the sign-off leaves idle. The CI run
of commit 220efed then summed 8,272 s and took 1,273 s, and that of commit
220e3fe 6,030 s and 933 s.


Model waived in the lint of the top
-----------------------------------
The first Verilator lint of ``vicra`` with ``-Wall --timing`` stopped on 63
warnings, every one in the real-number model: blocking assignments in edge
processes (BLKSEQ), initialised variables (PROCASSINIT) and delays read from
plusargs (ZERODLY). The model is event-driven simulation code and is meant that
way, so the three rules are waived for model/vicra_macro.sv alone in
model/vicra_macro.vlt. The controller and the top are still linted with every
warning on, and a width slip in the top stops ``make build`` (a TRIM bus cut to
three bits in a copy gave two warnings).

Bias strip dummies unknown to LVS
---------------------------------
The first extraction of the drawn core (signoff extract, before the first commit of
layout/vicra_core.tcl) failed LVS with a pfet of W = 20 um in the layout against
18 um in the schematic. The two dummies drawn either side of the reference unit
(drain on source at VDD, gate on PBIAS) merged in parallel with the eighteen DAC
dummies of the slices, and vicra_bias had no dummies. They stay drawn on the
reference's poly, so that the reference sees the same edges as a DAC unit, and
vicra_bias now carries them as XD1 and XD2.

Timing block devices shifted by half their length
-------------------------------------------------
The first extraction of the drawn timing block held a nfet with no length whose
gate, source and drain were one net, and signoff refused it. Tcl divides whole
numbers as integers, so the layout script placed every flat device of a length
such as 3 um or 1 um by ``$l / 2`` and set it 0.5 um east of its wiring. The
read-delay nfet then ran under the poly of the next gate. Every such division in
the script is now by 2.0, and the extraction matches the schematic device for
device.

Notch under the transmission gates
----------------------------------
The first DRC run of the timing block found 16 metal1 spacings of 0.035 um, one
in every transmission gate of the registers and latches. The jog that takes the
nfet's outer contact round to the west ran 0.035 um below the contact and was
narrower than it, which left a notch. The jog now covers the contact's full width
up to the contact.

Metal3 column beside the VDD strap
----------------------------------
The first metal3 column of the timing block lay 0.235 um from the VDD strap on the
west side, under the 0.3 um spacing. The columns now start at x = 2.0 um.

Read current and 4 MHz reads with the first drawn timing block
--------------------------------------------------------------
The first cut of the drawn timing block placed its gates in four rows in the
schematic's order, with the seven registers and the clock's three other loads
spread over every row. Its extraction carries 450 fF of signal wire, of which the
clock takes 74.3 fF and its complement 52.7 fF, both driven by minimum inverters.
With that block in the models configuration (commit 2190667, signoff sim at one
corner each), the read current a bit at tt, 1.8 V, 1 MHz rose from 0.278 to
0.347 uA against the 0.28 uA budget, and at 1.5 V, 640 kHz from 0.148 to
0.182 uA against 0.15 uA. The timing bench's block charge a bit rose from 85.9 fC
on the schematic to 155.7 fC. The slow clock also moved RP's rise from 77 to 79 ns
after the CLK rise to 122 to 127 ns at ss_cold, so the byte read 48 bits wrong at
4 MHz there. The placement was redone, as the next note tells.

Timing block wiring charge
--------------------------
The first drawn timing block (77.26 x 38.49 um) drew 155.7 fC a bit at tt in the
timing bench on its extraction, against 85.9 fC on the schematic, and its INIT pulse
was 43 ns wide instead of 32 ns. Its gates were placed row by row in the
schematic's order, so the seven registers lay in two rows 70 um long and the clock
reached them, the start delay and both strobe gates over every row (clock 74.3 fF,
clock_b 52.7 fF). The chain's driver and load faced away from each other, so
chain_a crossed both long cells. Every transmission gate's gate strip also ran
across the whole track band beside its own source and drain strips.

The block was re-placed in three steps, each measured with signoff sim at tt on the
extraction:

====================================================================  ========  ==========
Placement                                                             q_bit_fc  INIT width
====================================================================  ========  ==========
first cut                                                             155.7 fC  43.3 ns
registers in pairs with their transmission gates stacked in one       139.5 fC  44.6 ns
column, start delay and chain in signal order, XC in the row below XB
XC beside XB, so that chain_b, the chain's weakest node, is not       139.7 fC  41.8 ns
carried between rows past the input columns
strips of the transmission gates' gates cut at their track, and       132.4 fC  41.6 ns
empty columns and tracks beside the nets that switch in every read
====================================================================  ========  ==========

The last row is the signoff run of commit 0be1f6c (SIGNOFF PASS). Its clock and
clock_b wiring is 29.1 and 25.3 fF. The block is still above the 105 fC aim. Most
of the rest lies inside the gate cells, in the metal1 strips that every pin runs
across the band and in the gate contacts along the long devices (chain_a keeps
9.9 fF with 2 um of route).

Timing block out of tracks
--------------------------
Two placements of the timing block failed in the layout script with no free track.
With the trim inverters west of the input inverters, the TB lines blocked four
tracks of row 1 over the latches, and hold_in found none; the trim inverters now
end the row. Spacing the pulse lines' tracks left act_replica_late none in the same
row, and wlp_in ran out in row 0 while its inverter sat at the east end. The pulse
lines keep only their empty columns, and the word-line inverters sit beside their
registers.


Macro drawn over its previous view
----------------------------------
The second build of the drawn macro, with a wider track pitch in the channel above
the core, failed LVS (signoff extract) with INITD, RPD, END and PDB on one net. The
layout script's ``load vicra_macro`` found the view that the first build had saved
in build/layout, which is on Magic's search path, and the new tracks were painted
over the old ones at other heights. The script now deletes the saved view before it
loads the cell.

Macro LEF named after its file
------------------------------
The first LEF abstract of the macro named the macro and its FOREIGN cell
``build/layout/vicra_macro``, because Magic's ``save`` to a path renames the cell
and the LEF was written after it. The LEF is now written before the view is saved.

INIT widened by the chain's wire
--------------------------------
On the re-placed timing block's extraction (commit 0be1f6c) INIT was 41.6 ns wide
at tt against 31.7 ns on the schematic, and RP rose 116 to 119 ns after the CLK
rise at ss_cold, because chain_a's 9.9 fF of wire adds to the chain's gate charge
that the tail current empties. XB1 and XB2 now have 5.9 um channels instead of
8.5 um. signoff sim of the timing bench gave INIT 26.9 ns at tt, 51.1 ns at
ss_cold, 21.0 ns at ff_hot, 46.0 ns at fs_hot and 20.5 ns at sf_cold, with RP at
46.7 ns after the rise at tt, 93.6 ns at ss_cold and 35.4 ns at ff_hot (the
schematic's earliest was 31.7 ns, so the word line's setup is not shortened). The
byte then read no bit wrong at ss_cold at 4 MHz, where the longer INIT had read 48.

Model low by the macro's wire and Q's charge
--------------------------------------------
With the whole macro simulated from its extraction (commit 0c54c40), ``signoff sim
signoff/vicra.toml model --corner tt`` gave a worst error of -11.02% against the
10% limit: the model read every window low, 00 by 3.5 to 3.9% and FF by 4.9 to
5.0% at 1 MHz and 4 MHz, and FF at 125 kHz by 11.0% (43.45 against 48.83 nA a
bit). The model's switched load came from the timing block and the slices each on
its own supply, so the wires that join them in the macro (INITD 13.0 fF, END
12.0 fF, RPD 12.7 fF of channel) and the core's own line wire were missing. The
supply charge of the byte's FF window at 125 kHz, taken in 0.5 us steps, showed
the rest of the error at the strobe: 24 fC a bit more than the 00 window's, where
Q rose for the first time after the 00 read and charged its wire to the macro's
pin. No 1 MHz or 4 MHz window holds a change of Q, because each measured read
follows one of the same word.

The model bench now runs the drawn macro on one metered supply (macro.sp), reading
back to back with half the lines held at ground and half driven to read 0, 0, 1,
1, 0. Its second read gives the switched load with every wire, its third and
fifth strobes against the fourth and second give Q's charge on a rise and on a
fall, and its edges give the timings. The model charges C_Q times VDD at each
change of Q. On commit a4b07c4 the same run gave C_P 99.73 fF (slices 21.77,
timing block 72.15, wires 5.81), C_Q 13.44 fF on a rise and 13.36 fF on a fall,
and a worst error of -2.15% (FF at 125 kHz), with every other window within
1.93%.

Pulse chain's clock delay shortened
-----------------------------------
XCD0 and XCD1, the long devices of the clock delay that sets the EN-to-INIT gap,
were tried at 2.7 um instead of 4.5 um on the drawn timing block, to start INIT
earlier and cut the time for which the '1' of the last read waits. ``signoff sim
signoff/vicra_timing.toml timing`` gave a gap of 5.40 ns at tt and 3.50 ns at
ff_hot against the 3 ns row, INIT's rise at 7.16 ns after the CLK rise at tt, and
a block charge of 126.2 fC a bit at tt and 152.0 fC at ff_hot, against a gap of
9.04 ns, INIT's rise at 11.06 ns and 130.2 fC a bit at tt with 4.5 um (the same
run at tt on commit a4b07c4). The 4.0 fC a bit saved is 0.004 uA at 1 MHz, the
gap at ff_hot kept 0.5 ns over its row, too thin for the timing block's spread,
and the model's error did not come from this wait (the note above), so the change
was reverted.

Read charge over its budget with the drawn macro
------------------------------------------------
On the schematic timing block both charge budgets were met (0.2753 uA a bit at
1.8 V, 1 MHz and 0.1444 uA at 1.5 V, 640 kHz, commit 5054703). The drawn timing
block's wire put them out of reach again, and the 4 MHz row of the project's own
with them. Three attempts are recorded, each with ``signoff sim signoff/vicra.toml
current --corner tt``:

1. The first drawn timing block (commit 2190667): 0.347 uA and 0.182 uA (Read
   current and 4 MHz reads with the first drawn timing block).
2. The timing block re-placed in three steps and its pulse chain's gates sized to
   their wire, with the core and the timing block simulated as two extractions
   (commit 091ef1d): 0.3186 uA and 0.1674 uA (Timing block wiring charge; INIT
   widened by the chain's wire).
3. The clock delay shortened (the note above), which saves 4.0 fC a bit and was
   not kept.

With the whole macro extracted, its channel included (commit 0c54c40), the rows
read 0.3274 uA and 0.1723 uA, and the model bench's 00 read at 4 MHz 1.305 uA
against the 1.2 uA row. The model bench's runs on commit a4b07c4 split the '0'
read at tt: C_R 143.5 fC, the slices' devices 39.2 fC, the timing block 129.9 fC,
the macro's wires 10.5 fC and the static current 2.6 fC a microsecond. Within
0.28 uA the read has 277 fC, so the timing block would have to fall to about
84 fC a bit, below its schematic's 85.9 fC: the drawn block would have to carry no
wire at all. A timing block with fewer switched nodes (the pulse chain's gate
area, whose cuts the third attempt of the charge cut measured) is a redesign left
to a later release. The three rows stay pending with their best figures.

Q's charge seen as an unclocked use of Q
----------------------------------------
The first form of Q's charge in the model, a process woken by every change of a
bit of Q, stopped ``make build``: Verilator's lint of the top ``vicra`` saw Q used
both in that process and in the controller's register (SYNCASYNCNET) and exits on
any warning. The model now charges C_Q where the latch sets Q, in one function
that both of the latch's assignments call. The model bench's Icarus run on the
parameters of the tt run above gave the same six currents to seven digits.

Run time over budget on a slower host
-------------------------------------
The first whole CI run with the drawn macro (commit 4ceaea6) summed 17,285 s of
ngspice analysis time in the models configuration alone and took 47 minutes
before it stopped at that configuration's faults, against the budgets of
10,000 s and 30 minutes. The margin bench took 6,167 s (167 to 248 s a sample),
the byte bench 467 to 581 s a corner and the model bench about 500 s a corner.

Three runs of one margin sample's deck (ss_cold, sample 1, alone on the idle
host) looked for the cause:

1. The same deck with the macro as it is drawn took 150.3 s; with the core and
   the timing block as two extractions and no channel, 158.7 s; with the timing
   block as its schematic, 145.9 s; and with the slices alone extracted, the core,
   bias and timing block as schematics, as the CI run of commit 220e3fe simulated
   them, 146.5 s. The drawn layout costs about 3%. Of the 150.3 s, 114.3 s is the
   devices' evaluation.
2. A step cap of 250 ns or 1 us in place of 50 ns gave 169.2 and 165.5 s and the
   same margin within 0.12 mV: the steps are set by the edges of every cycle, not
   by the quiet stretches.
3. The timing bench of commit 220e3fe, checked out and run at tt alone on this
   host, took 89.5 s, where the note on run time with the tests beside the
   sign-off gives 23 s for the timing deck alone at commit 0fede41, and a margin
   sample 58 s alone, against 146.5 s for the nearest deck here. This host runs
   those decks 2.5 to 3.9 times as long as the host that measured the budget's
   6,030 s, so the budget cannot be met here by the circuit that met it there, and
   the drawn macro adds little to it.

The CI run of commit fc88b57, with the faults of the next note mended, summed
17,687 s over the four configurations and took 2,973 s, and that of commit
c35cb0d 17,871 s and 3,040 s. The run-time rows stay pending with the latter
figures; CI prints the analysis time of each bench.

Circuit faults that no longer reached the benches
-------------------------------------------------
In the CI run of commit 4ceaea6 two planted faults were not caught. Their patches
changed only the schematics of the timing block and the bias, but every bench of
the models configuration now simulates the macro's extraction, which the patched
schematics do not touch: rp_gate_onto_init left the read current as it was, and
pd_pullup_source_on_ground made the macro's LVS fail in the patched copy, so its
netlist kept Magic's own net names and the power-down bench found no RPD. Each
patch now changes the layout script as it changes the schematic, and the fault
builds the layout. A gate whose output is renamed leaves the old net with no pin
for the timing block's router, so the read-pulse gate's slip is now its INITD
input and RPD output swapped, which drives INITD against the INIT driver as
before and leaves RPD undriven; at tt it read 25.4 uA a bit against the 2 uA row
(signoff sim of the current bench on a patched copy, macro extracted). The bias gains a VSS pin
in its patch for the pull-up's source.

Nodesets of the calibration cases on missing nodes
--------------------------------------------------
When the timing block was drawn, the calibration deck's nodesets took the flat
names of its extraction (xtiming.xrad_slave). The calibration cases of ``make
test`` still build the timing block from its schematic, where the node is
xtiming.xrad.slave, so ngspice ignored all seven register nodesets with a warning
(read in the known-answer case's calibration.log after the CI run of commit
fc88b57), and those cases started from whatever state the operating point chose.
The deck now takes the names of the netlist it includes, flat where the
extraction names the node xrad_slave, and a deck run by the calibration scripts
fails when ngspice reports a nodeset or initial condition on a missing node.
