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
       and C_P from block runs at each corner.
     - Later: the model and its bench are not built.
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
     - The model is to bound the keeper's charge per read and compare 00 and FF
       at both rates.
     - Later: the model is not built.
