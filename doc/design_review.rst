Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had
only the specification and the plan. Each finding below was a concrete failing
case. "Covered now" means that a bench or test in this tree runs the case today.
"Later" means that the part which covers it is not built yet, and the case stands
in signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The current equation I_R = I_ref + VDD·C_R/T reads 00 at tt a third low,
       because it leaves out the RP driver, the shared INIT, RP and EN lines and
       the IREF share, and I_ref flows only while a '1' is held below VDD.
     - serious
     - The model is to use VDD·(C_R + C_P)/T + I_IREF/8 + I_ref·n_1/8, with C_R
       and C_P from block runs at each corner. Case M1 below changed the charge
       of a '1'.
     - Covered now: the model bench at every corner, which compares the model
       with its own transistor run of the byte on 00 and FF at both rates.
   * - R2
     - ACT changed on the clock fall that strobes the read, so INIT reset BL
       before the latch flipped and a single read of 00 after FF repeated FF.
     - serious
     - The controller registers every output on the CLK rise, and vicra_timing
       registers ACT, STB, HOLD and the replica word lines again on the next rise
       (a master-slave pair), so a channel enters and leaves idle only at a rise.
     - Covered now: byte bench, single-cycle RD pulses and a burst ending in 00
       at every corner, with the lowest BL printed.
   * - R3
     - The CI budget left out three benches, and every data bench simulated the
       worst-case calibration.
     - serious
     - Data benches read on a fixed schedule, from cycle 17 since the review of
       the first landing, a read before CAL_DONE counts as eight errors, and only
       the cal bench calibrates on the replica netlist alone, ending two cycles
       after CAL_DONE or at the 160-cycle limit.
     - Covered now: the byte and current schedules, and each bench logs its CPU
       time.
   * - R4
     - The keeper was never shown holding against leakage, because code 0
       passes at every corner.
     - serious
     - A known-answer case with a smaller dV_T (about 100 nA of replica leakage
       at tt) must stop within one code of the predicted code.
     - Covered now: the known-answer case in tests/cases, and the planted fault
       keeper_gate_on_vdd, which that case catches.
   * - R5
     - A calibration that never passed locked out every read.
     - minor
     - CAL_DONE rises at the end in every case, CAL_FAIL marks a calibration
       with no pass, and reads go on at code 15.
     - Covered now: the no-pass case in tests/cases and the controller testbench.
   * - R6
     - The DAC LSB sat on the hold test's resolution.
     - minor
     - I_LSB is 20 nA, IREF 80 nA and full scale 300 nA.
     - Covered now: the cal bench prints the resolution and the LSB.
   * - R7
     - The replica line is heavier while its 24 programmed cells are selected.
     - minor
     - C_SR budget of 65 fF and V_start on BLR of at least 0.62 VDD.
     - Covered now: the cal bench prints V_start on BLR and C_SR.
   * - R8
     - RP's fall couples BL below ground unless MN holds it.
     - minor
     - RP falls after INIT rises, and the RP driver's pull-down is long-channel,
       so that its fall is slow against MN.
     - Covered now: the byte bench prints the lowest BL at every corner.
   * - R9
     - The MIM edge term was left out of C_R.
     - minor
     - C_R is drawn 7.75 x 7.75 um.
     - Covered now: the cal bench prints C_R.
   * - R10
     - The hot-fast leakage figure may be low.
     - minor
     - None needed in the circuit, since iref_low keeps a wide margin.
     - Covered now: cal.iref_over_leak at ff_hot.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The cycle in which the word line must be valid was never stated, and a
       bench that never changes rows cannot show a late row change.
     - serious
     - DOUT takes Q two rises after RD is sampled. The word line must be settled
       before RP rises in the read cycle and held until the rise that updates
       DOUT. The byte bench changes rows on consecutive reads.
     - Covered now: byte bench schedule.
   * - S2
     - A latch that is transparent while CLK is low switches a channel at the
       clock fall, which ends the last read of a burst before its strobe.
     - serious
     - Each latch is followed by one transparent while CLK is high, so the pair
       changes only on the rise.
     - Covered now: byte bench, isolated single reads and the end of each burst.
   * - S3
     - No run shows a data slice's keeper holding a '1', so a TRIM stuck at 0 on
       the data slices passes every row.
     - serious
     - The known-answer case adds a data slice whose column leaks the replica's
       leakage divided by 1.5. It must read '1' at 125 kHz after calibration and
       '0' with its TRIM forced to 0.
     - Covered now: known-answer case in tests/cases.
   * - S4
     - The current model is high for '1' bits at 125 kHz, because the keeper's
       charge per read is bounded by (C_R + C_S)(VDD - V_start).
     - minor
     - The model bounds the keeper's charge per read by (C_R + C_S)(VDD -
       V_start), and the supply sees only its C_S share (case M1).
     - Covered now: the model bench at every corner, whose FF window at 125 kHz
       is the case.

Review of the first landing
---------------------------

Read from CI's byte, current, cal and margin runs of the first landing (schematic)
and from the cells' netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A third of every byte and current run simulated nothing. Calibration ends
       at rise 15, reads started at rise 40, the first 8 us of the 125 kHz section
       carried no read, and the cal deck ran to 162 us. With the drawn slice, the
       model's transistor runs and four faults still to come, a 2-core machine
       would not finish CI inside its limit.
     - serious
     - Reads are requested from rise 17, the first 125 kHz read runs in the first
       slow cycle, and the cal deck stops two cycles after CAL_DONE or at the
       160-cycle limit. The byte now simulates 62 us against 101 us, the cal deck
       17 us against 162 us. A 50 ns cap on the time step in place of 10 ns halved
       a byte run again with no figure moved, the KLU solver cut about a fifth
       more, and the margin bench takes its trip in the same read as its '1'
       (19 us against 20.2 us). Each deck prints ngspice's analysis
       time, and CI prints the sum by bench.
     - CI's ngspice time by bench (tests/cpu_report.py). In the CI run of commit
       78ce09d the whole run took 7488 s of ngspice time, and CI 1315 s of wall
       time on 8 cores.
   * - L2
     - A '0' line overshoots toward INV1's trip before its erased cell discharges
       it, because RP's edge is faster than the cell.
     - minor
     - None needed. In copies of the slice bench's extracted decks (signoff sim,
       1 MHz) with the keeper's gate and LIM probed, the '0' peaked at 0.33 V
       (0.22 VDD) at sf_hot, where INV1 stayed high (1.49 V) and the keeper
       stayed off. At fs_cold it peaked at 0.83 V (0.56 VDD), INV1's output
       dipped to 0.65 V, and M2 shared LIM's charge with BL, so LIM fell from
       1.5 V to 1.06 V. At tt it peaked at 0.88 V (0.49 VDD) and INV1 switched
       fully. The erased cell's current is far above I_ref, so the line still
       falls below the sensing level within 3.7 ns at every corner, and the
       charge that LIM gives up is drawn back from VDD through the DAC at I_ref.
     - The byte bench prints the highest '0' after RP (byte.zero_peak_v) at every
       corner. In the CI run of commit 78ce09d, on the extracted slices, it was
       0.50, 0.40, 0.50, 0.22 and 0.56 VDD at tt, ss_cold, ff_hot, sf_hot and
       fs_cold.
   * - L3
     - C_R is about five times C_S, where twice is asked, and its charge is most of
       the read current.
     - minor
     - None in this release. The cal bench now measures C_S on the extracted
       slice and its column from a data line's V_start: 29.0 fF at tt against
       130.9 fF of coupling on the slice (C_R and the BL to RP wiring), a ratio of
       4.5, and V_start of 0.82 VDD. A C_R near 75 fF would keep V_start above
       0.7 VDD and cut the read current by about 0.1 uA a bit, which the current
       row does not need (0.410 uA a bit against 2 uA).
     - cal.c_s_ff and cal.c_r_over_c_s at every corner. In the CI run of commit
       78ce09d, C_S was 27.5 to 29.4 fF and the ratio 4.0 to 5.2.

Review of the model, the logic and the flow
-------------------------------------------

Read from the model bench's block and byte runs (signoff sim, extracted slice),
the logic bench and the flow's reports.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Reading FF costs less than reading 00, so a model that charges every
       read VDD·(C_R + C_P) and adds the keeper's charge for a '1' reads FF 63%
       high at 1 MHz and 45% high at 125 kHz at tt. RP's driver holds C_R's
       bottom plate at VDD while the keeper lifts the line, so the keeper's
       charge into C_R returns to VDD, and at INIT the line is emptied while RP
       falls, so only about 0.24 C_R is recharged.
     - serious
     - A '1' is charged C_R(VDD - V_start) at RP's rise, the C_S share of the
       keeper's charge, and c_init·V_end at INIT, with c_init from the timing
       block's run with four slices reading '1'.
     - model.current_error_pct at every corner.
   * - M2
     - PBIAS, on the gates of 135 DAC units, is still at 1.53 V at reset release
       in the idle block run at tt (0.91 V settled) and takes about 12 us to
       come down, so the DAC is nearly off early in calibration.
     - minor
     - None needed. Code 0 switches every unit off, and code 1 is first applied
       near 13.5 us, 13 us after the supply ramp, as PBIAS settles. A leaky
       replica that fails an early code only ends calibration higher, which
       iref_high bounds.
     - cal.cycles and cal.code at every corner, and the known-answer case.
   * - M3
     - A planted fault reruns its row at every corner. A slip on the replica's
       read pulse was caught only through a 148-cycle calibration, 270 s of
       ngspice time a corner, which with the model bench's five transistor runs
       would have passed the 10,000 s budget.
     - minor
     - The circuit fault that moves the model's figures is planted in the data
       channel's read-pulse gate and is caught by the read-current row, which
       runs at tt alone.
     - The sign-off run's fault rp_gate_onto_init, and its ngspice time.

Review of the signed-off release
--------------------------------

Read from a clean-clone CI run of release 1, from its cells, layout script and
extraction, from one-off decks at one corner, from a run of the README's commands
on a new machine, and from read cases that the project's benches never use. Those
read cases (other patterns and rows, row changes every cycle, 640 kHz, two more
crossings and the two new skewed corners) read without error.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The latch decides when EN falls after the CLK rise that ends the read, but
       the datasheet and the model took the CLK fall. A slice with TB0 off and a
       170 nA sink on BL at tt is above the trip at the fall, crosses it at
       745 ns and reads '0', where the model read '1'. The margin bench took the
       '1' at EN's rise.
     - serious
     - The circuit is kept. The model takes each line's level at EN's fall, the
       margin bench and the byte checker take the '1' there, and the README and
       datasheet say so.
     - The read-contract cases in tests/cases (a line that crosses the trip
       between the fall and the next rise, and one that stays above it,
       transistors against the model), run by ``make test``; the byte checker's
       test of a '1' that droops after the fall.
   * - V2
     - EN fell only 0.72 ns ahead of INIT at ff, 1.98 V, 0 C, a crossing that the
       byte bench never runs.
     - serious
     - The clock reaches the INIT pulse through a long-channel pair, and ACT is
       latched while the pulse is high, so only EN's fall races the pulse's start.
     - The timing bench at every corner (row en_init_gap, at least 3 ns) and the
       timing block at the fourteen crossings of ``make crossings``.
   * - V3
     - The skewed corners were swapped. The kit's sf trips the inverters lowest
       and fs highest, so no corner paired the highest trip with the low MIM.
     - serious
     - The locked corners are now fs_hot (fs, 1.5 V, 70 C, low R and C) and
       sf_cold (sf, 1.98 V, 0 C, high R and C). fs_cold and sf_hot stay among the
       crossings.
     - Every bench at the five corners; crossings 9 and 14.
   * - V4
     - The calibration cannot see the leakage that it trims. The hold test needs
       about 10 nA of net current to fail and the replica leaks about 0.1 nA, so
       code 1 is the result at every corner.
     - minor
     - None in the circuit. This follows from the specification's 8 us window
       and its LSB rule. The known-answer case shows the keeper and the trim at
       work.
     - The cal bench prints the replica's leakage over a data column's
       (cal.leak_r_over_leak) at every corner; the known-answer case.
   * - V5
     - C_R was 4 to 5 times C_S and 59% of the read charge.
     - serious
     - The data slice's C_R is the smallest square cap_mim_m3_1 with C_R at least
       2.2 C_S at the low MIM corner (6 x 6 um, 75.6 fF typical). The replica
       slice keeps the 7.75 um MIM as its own variant.
     - The cal bench's C_R, C_S and V_start at every corner; the current rows and
       the project's rows read_current_budget and low_power_budget; the margin
       row.
   * - V6
     - The read contract given to a user was incomplete. The word-line deadline
       was quoted from the latest RP rise, IREF's settling before RST_N and the
       V_CG and V_CGP levels were not stated, DOUT's delay was that of the
       co-simulation bridges, a missing tool failed deep in build/, and the case
       decks named the kit's path.
     - serious
     - The word line's setup is quoted from the earliest RP rise over the corners
       and crossings and its hold until EN has fallen. The pin table gives the
       levels and the power-up order. DOUT's delay comes from the routed
       controller at the flow's slow and fast corners. ``make typ`` and ``make
       test`` check their tools and the kit first, and the case decks take the
       kit from PDK_ROOT.
     - tests/test_tools.py (a missing ngspice, a missing Magic, a wrong and an
       unset PDK_ROOT); the timing bench's rp_rise_min_ns; the flow bench's
       dout_delay_max_ns and dout_delay_min_ns.
   * - V-minor
     - The DAC's end dummies were not at the units' pitch and had their gates on
       VDD. cal.py took C_SR with the MIM alone but C_S with the drawn coupling.
       The replica slice cannot abut the data slices as drawn.
     - minor
     - The dummies are drawn as units on the units' poly, drain tied to source at
       VDD, and are in vicra_dac's schematic. C_SR is taken from the replica
       slice's own coupling. The replica slice is drawn with the core in the
       next release.
     - LVS of the slice; the cal bench's c_r_replica_ff and c_sr_ff; the core's
       configuration, listed in signoff/pending until it exists.

Review of the release 2 plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 1 nA power-down budget is below the slices' own leakage (0.43 nA an
       idle slice at ff_hot).
     - serious
     - The power-down budget is at most 1 nA at tt and 10 nA at ff_hot, with
       IREF off.
     - The power-down bench (pd) at every corner, rows pd_current_typ (tt)
       and pd_current_hot (ff_hot), CI run of commit 220e3fe.
   * - P2
     - Halving the pulse generator's gate area halves INIT, and RP then rises
       before a word line that keeps to the old contract has settled.
     - serious
     - The pulse generator keeps its gate area and tail. The INIT driver is sized
       to eight 1 um reset gates, and the word-line setup is quoted from the
       earliest RP rise measured after the change.
     - The timing bench's init_width_ns and rp_rise_min_ns at every corner, and
       the timing block at the crossings.
   * - P3
     - Corners added for the skew, and 4 MHz current runs at every corner, would
       break the run time.
     - serious
     - The skewed corners are replaced, not added. The 4 MHz reads join the
       existing schedules in the next release.
     - CI's ngspice time by bench. The 4 MHz reads are part of the byte and
       model schedules (read_errors_4mhz, read_current_4mhz), and the whole
       run's time is in the README, CI run of commit 220e3fe.
   * - P4
     - A read during a wake-up wait would be dropped without a sign.
     - serious
     - No wait after power-down; reads run from the first rise after PD falls.
     - The power-down bench's first reads at 125 kHz from the rise after PD
       falls (pd_read_errors, every corner, ff_hot included), CI run of commit
       220e3fe. A calibration after PD does wait, 96 us, because it measures
       the keeper current (the logic bench).
   * - P-minor
     - The replica slice needs its own C_R, the model must carry the current
       through INV1 and the sensing inverter while a '1' rests near the trip,
       the flow must also be timed at 250 ns, CLK must run two rises after PD
       rises, and the 3 ns gap moves RP at ss_cold later.
     - minor
     - The replica slice keeps the 125 fF C_R. The model adds the rest current
       of a '1'. The flow times the controller at 250 ns as well, and the
       controller states that CLK must run two rises after PD rises.
     - The cal bench's blr_start_over_trip_mv; model_current at every corner;
       the timing bench's rp_rise_max_ns at ss_cold; the flow's slacks at
       1 us and 250 ns, CI run of commit 220e3fe.

Review of the first landing of release 2, part 1
------------------------------------------------

Read from the netlists, benches, model, contract test and layout of the landing
after commit 41dd48a, from the outputs of a clean-clone CI run, and from one run of
the timing block at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model leaves out a '1' that the next row's erased cell empties before
       INIT rises. At ss_cold, FF at 1 MHz followed by 00, the RP driver refills
       C_R from VDD and the model reads 18.1% low.
     - serious
     - The model takes the CLK-rise-to-INIT time from the timing block's lines
       run and charges C_R times the line's loss for a '1' whose next selected
       cell is erased. The datasheet gives the charge of a 1-to-0 row change and
       the word-line hold, until INIT has risen, that avoids it. The bench keeps
       its 5 ns word-line change.
     - model_current at every corner; the timing bench's init_rise_max_ns.
   * - E2
     - DOUT samples the latch at the CLK rise, 0.98 to 1.64 ns before EN falls,
       while it is still transparent.
     - serious
     - ``vicra_ctrl`` takes Q into DOUT at the CLK fall after the rise that ends
       the read. The co-simulation, the byte checker's sample time, the model,
       the logic bench, the reset test and the flow's constraints follow it,
       with Q's hold against EN's next rise timed in the flow.
     - The logic bench, the controller testbench, the flow's setup and hold
       slack at 1 us, and the byte bench at every corner.
   * - E3
     - The contract test reads the slice's Q and the model's q, never DOUT, and
       its '1' case crosses the trip under any edge.
     - serious
     - Both sides are read through ``vicra_ctrl``'s DOUT, the transistors
       through the co-simulated controller and the model through the same RTL,
       and a third case has a '0' that crosses the trip 50 to 70 ns before the
       rise that ends the read.
     - ``make test`` (tests/contract.py, three cases).
   * - E4
     - The charge budgets were missed by 1% (0.2828 against 0.28 uA, and 0.1519
       against 0.15 uA a bit at 1.5 V and 640 kHz).
     - serious
     - The bias sits on one diode-connected DAC unit at an IREF of 20 nA, and the
       power-up order gives RST_N 60 us after IREF, with CLK running. The
       benches start from the settled operating point. A pulse tail with less
       gate area was tried at three crossings and not kept (Design failures,
       third attempt).
     - read_current_budget and low_power_budget at tt; the bias power-up deck of
       the block tests.
   * - E5
     - The margin deck's trapezoidal integration at trtol 7 rang on the bit
       lines, RPD and INITD after RP's rise, so the margin's spread over the 30
       samples was mostly the solver's.
     - serious
     - The margin deck runs gear at trtol 1. Its worst and best samples at
       ss_cold agree with trapezoidal integration at trtol 1 and reltol 1e-4
       within 0.1 mV. The byte, current and model decks were compared under
       gear at ss_cold and fs_hot (Design failures, margin deck ringing).
     - The margin row at ss_cold, with the solver named beside its figure.
   * - E-minor
     - The timing deck printed no analysis time, and the timing bench loaded its
       lines to ground, which hid INIT's kick on RPD.
     - minor
     - The timing deck prints its analysis time, and its slice loads keep the
       extracted coupling between lines. The bench prints the worst kick on the
       read-pulse lines.
     - CI's ngspice time by bench; the timing bench's rp_kick_mv at every
       corner.

Findings left open after the modes
----------------------------------

Read from the controller's RTL and the power-down bench's runs of the modes'
landing. Neither is a row, and neither is mended in that landing.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - Why it stays
   * - M1
     - QR is sampled at the CLK rise at which the replica latch closes, while
       the latch is still transparent, so a '1' that crosses the trip within the
       register's setup of that rise can be taken either way. DOUT has a capture
       on the following fall, QR has not.
     - The hold test is then at its resolution, where either result is a fair
       one. Moving QR to the fall shifts the calibration's pipeline by half a
       cycle and is left to a later change.
   * - M2
     - The PBIAS pull-up with its gate on PDM instead of PDB (the wrong phase)
       keeps the DAC off while the macro reads, and no figure row moves: the
       power-down current stays at 0.553 nA at tt, and calibration passes at
       code 0 without keeper current.
     - The power-down bench stops with an error when a DAC unit does not carry
       IREF within 20% before power-down, which this slip trips. The planted
       power-down fault is the pull-up's source on VSS, which the current row
       catches.


Review of the drawn macro
-------------------------

Read from the layout scripts of the core, the timing block and the macro, from
signoff extract and signoff sim runs of each drawn block at one corner while it was
drawn, and from the model bench at tt on the whole extracted macro (commits
2190667 to a4b07c4). The figures of every corner are those of the CI run that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The first drawn timing block, placed row by row in the schematic's order,
       carried 450 fF of signal wire. Its block charge rose from 85.9 to 155.7 fC
       a bit at tt, and RP rose 122 to 127 ns after the CLK rise at ss_cold, so
       the byte read 48 bits wrong at 4 MHz there.
     - serious
     - Re-placed in three steps (registers in pairs, chain in signal order,
       tracks cut to their nets) to 132.4 fC, and the pulse chain's XB1 and XB2
       at 5.9 um so that INIT's width and RP's rise return near the schematic's
       (Design failures, timing block wiring charge; INIT widened by the chain's
       wire).
     - read_errors at every corner in the byte bench; the timing bench's INIT
       width, RP rise and EN-to-INIT gap rows.
   * - D2
     - With the whole macro extracted the model read FF at 125 kHz 11.0% low at
       tt: the channel's wire between core and timing block, the core's own line
       wire and the charge of Q's wire at a change of the word were in no block
       run.
     - serious
     - The model bench measures the switched load, Q's charge on a rise and on a
       fall and the timings on the drawn macro itself, and the model charges C_Q
       at each change of Q (Design failures, model low by the macro's wire and
       Q's charge).
     - model_current at every corner.
   * - D3
     - The plan places four bias units among the DAC units; the schematic has
       carried one diode unit at an IREF of 20 nA since the charge cut.
     - minor
     - The core draws the one reference unit in a strip of its own between
       slices 3 and 4, between two dummies at the DAC units' pitch, on poly of its
       own, so that it sees the edges of a DAC unit; LVS knows the dummies as XD1
       and XD2 of vicra_bias (Design failures, bias strip dummies unknown to LVS).
     - LVS of the core and the macro; calibration at every corner.
   * - D4
     - The replica slice's INIT, RP, EN and ENB must be cut from the data lines'
       at the core's end, and a slip that leaves one joined reads the replica with
       the data channel's pulses.
     - serious
     - The core's script cuts the four lines and brings the replica's out on pins
       of their own. A patch that the test applies to a copy joins the replica's
       INIT to the data INIT at the cut.
     - The fault replica_init_joined, caught by LVS in the core's configuration.
   * - D5
     - In the timing block's own configuration, which lists only the drawn
       block, the timing deck loads the word-line drivers with the replica
       column, a cell that the models configuration's schematic list had given
       and that no include now gave.
     - minor
     - The timing deck includes the replica column's netlist itself, as a bench
       model beside the slices' loads.
     - The timing bench at every corner in the timing block's configuration.
   * - D6
     - A '1' of the core's outermost or middle slice could be read low where its
       neighbours' lines fall to '0' and couple into it through the drawn wire.
     - serious
     - The core bench reads the lowest '1' at the decision with both neighbours
       reading '0', a row of the project's own at 200 mV over the sensing
       inverter's trip.
     - core_one_margin and core_sensing_time at every corner in the core's
       configuration.
   * - D7
     - The charge budgets at 1.8 V, 1 MHz and 1.5 V, 640 kHz and the 4 MHz row
       at tt are missed with the drawn timing block (0.3274, 0.1723 and
       1.305 uA a bit with the whole macro extracted).
     - serious
     - Three attempts are recorded (Design failures, read charge over its
       budget with the drawn macro); the budget would need the timing block below
       its schematic's charge, a redesign left to a later release.
     - The three rows stay in signoff/pending with their best figures.
   * - D8
     - Two planted circuit faults, in the timing block and the bias, patched
       only the schematics, which no bench of the byte simulates once the macro
       is drawn, so neither was caught.
     - serious
     - Each patch changes the layout script as it changes the schematic, and
       the fault builds the layout (Design failures, circuit faults that no
       longer reached the benches).
     - The faults rp_gate_onto_init and pd_pullup_source_on_ground in the
       models configuration.
   * - D9
     - The whole sign-off overruns its 10,000 s of ngspice time and CI its 30
       minutes on this host.
     - serious
     - Not mended: runs of one margin sample show the drawn layout costs about
       3% and the host runs the same decks 2.5 to 3.9 times as long as the one
       that set the budget (Design failures, run time over budget on a slower
       host).
     - The rows ci-cpu-budget and ci-wall-time in signoff/pending, with CI's
       ngspice time by bench.
