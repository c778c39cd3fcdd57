# vicra

vicra is the read path of the embedded nonvolatile memory of a low-power SKY130
microcontroller. It reads one byte through eight voltage-type sense amplifiers.
Each slice couples its bit line up through a reading capacitor C_R (a
cap_mim_m3_1 of 6 x 6 um), lets the selected cell discharge it or not, and holds a
'1' against column leakage with a keeper limited to I_ref by a four-bit current
DAC. A ninth slice on a replica column trims I_ref at power-up and again on
request. The replica slice keeps a larger C_R (7.75 x 7.75 um, 125 fF), so that
its bit line starts well above its trip during the hold test. vicra reads at 1
MHz, at 4 MHz when the microcontroller runs fast, and at 125 kHz in low-power mode,
from a 1.5 to 1.98 V supply over 0 to 70 C. In power-down every channel is idle
and IREF may stop.

The analog macro is hand-written SPICE on sky130A. The data slice is drawn in
Magic and simulated from its extraction, while the replica slice, the timing
block and the bias are simulated from their schematics. The controller
`vicra_ctrl` is SystemVerilog, runs inside ngspice through d_cosim and Verilator,
and is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow. A
real-number model of the macro in SystemVerilog carries the logic testbench and is
held to the transistors' read current.

## Block diagram

```
        CLK  RST_N  RD  RATE[1:0]  PD  CAL           DOUT[7:0] CAL_DONE CAL_FAIL
         |     |     |      |       |   |                      ^
        +v-----v-----v------v-------v---v----------------------+--------+
        | vicra_ctrl: reset synchroniser, calibration FSM, modes,       |
        | read sequencer (CLK rise), output register (CLK fall)         |
        +--+-------------+----------------+-----------------------^-----+
  ACT/STB/HOLD, WLE/WLP  PDM          TRIM[3:0]              Q[7:0], QR
           |             |                |                       |
        +--v-------------v-+      +-------v------+                |
  CLK ->| vicra_timing     |      | input        |--TB[3:0]---+   |
        | registers, INIT  |      | inverters    |            |   |
        | pulse, RP, EN    |      +--------------+            |   |
        | PDB inverter     |--PDB--> vicra_bias: IREF diode,  |   |
        +--+-----------+---+         PBIAS pull-up --PBIAS----+   |
           |           |                                      |   |
   INIT/RP/EN (data)  INIT/RP/EN (replica)                    |   |
           |           |                                      |   |
   +-------v---+  +----v-------------+                        |   |
   | vicra_sa  |  | vicra_sa_replica |  each slice: vicra_rp (MN, RP driver, C_R),
   |  x 8      |  | (125 fF C_R)     |  vicra_dac (15 units, 2 dummies),
   +-----+-----+  +-----+------------+  vicra_keeper (M2, INV1), vicra_out (EN
         |              |               inverter, M3-M6, latch, INV2) ------> Q
      BL[7:0]          BLR
   16-cell columns   vicra_replica: 1 erased cell (WLE), 24 programmed cells (WLP)
```

## Ports

| Port | Direction | Level | Description |
| --- | --- | --- | --- |
| VDD, VSS | supply | 1.5 to 1.98 V | Core supply and ground |
| CLK | input | VSS to VDD | Read clock at 1 MHz, 4 MHz or 125 kHz, as RATE gives it. Calibration runs at the same clock |
| RST_N | input | VSS to VDD | Asynchronous reset, active low. Calibration starts at its release |
| RD | input | VSS to VDD | Read request, one read a CLK cycle while high, after CAL_DONE and outside power-down |
| RATE[1:0] | input | VSS to VDD | Clock period: 0 for 1 MHz, 1 for 4 MHz, 2 for 125 kHz (3 acts as 0). Changed between reads |
| PD | input | VSS to VDD | Power-down, sampled on the CLK rise. CLK must run two more rises after PD rises |
| CAL | input | VSS to VDD | Recalibration request, taken at a sampled rise of CAL |
| IREF | input | 20 nA sunk | Reference current drawn from vicra_bias, one I_LSB through a single diode-connected DAC unit. The pin sits at PBIAS, about VDD - 0.9 V at tt. It may stop while PDM is high |
| V_CG | input | 1.2 V | Control gate of the erased cells, including the replica's erased cell |
| V_CGP | input | V_CG - dV_T, 0 V in the benches | Control gate of the programmed cells of the replica column |
| BL[7:0] | inout | 0 to VDD | Data bit lines, one column of 16 cells each |
| BLR | inout | 0 to VDD | Replica bit line |
| WLE, WLP | output | VSS to VDD | Select lines of the replica's erased cell and of its 24 programmed cells |
| DOUT[7:0] | output | VSS to VDD | Read data, updated on the CLK fall after the rise that ends a read |
| CAL_DONE | output | VSS to VDD | Calibration finished |
| CAL_FAIL | output | VSS to VDD | Calibration finished at full scale without a pass |
| TRIM[3:0] | output | VSS to VDD | Calibrated code |

The word lines WL[15:0] of the data columns come from the microcontroller, as do
V_CG and V_CGP.

## Read timing

A read requested by RD high at CLK rise k runs in the cycle from rise k+1 to rise
k+2. INIT resets the bit lines after rise k+1, and RP then couples them up through
C_R. EN is NOR(stb_b, CLK), so it is high through the low half of the read cycle,
and the clocked inverter follows BL while it is high. The latch decides when EN
falls just after rise k+2, and `vicra_ctrl` takes Q into DOUT at the following
fall, when the latch has closed, so the microcontroller reads DOUT at rise k+3. Q
holds until EN rises again after that fall. The timing block delays INIT's start,
so that EN falls at least 3 ns before INIT rises at every corner.

The word line must be valid before the earliest RP rise after rise k+1 over the
corners and crossings, and held until EN has fallen after rise k+2. The earliest
RP rise is 27.6 ns after the CLK rise, at ff, 1.98 V and 0 C in the timing block's
crossing runs (doc/crossings.rst). A word line that changes after EN's fall but
before INIT rises lets an erased cell of the new row empty a '1' while RP is still
high, and the RP driver refills C_R from VDD. This costs up to 116 fC a bit at
ss_cold, where INIT rises 13.0 ns after the CLK rise, and none at ff_hot and
sf_cold, where INIT rises first (the model bench's row-change charge and the
timing bench's latest INIT rise, extracted slices and schematic timing block, CI
run of commit 358ccff). A word line held until INIT has risen costs nothing extra.
The datasheet gives the timing table of the run it is written from, with DOUT's
delay taken from the controller's routed netlist. RD is ignored until CAL_DONE.

Power comes up in this order: VDD, then IREF and V_CG, then RST_N at least 60 us
after IREF. PBIAS drives the gates of 135 DAC units and the reference unit from 20
nA, and a unit's current comes within 1% of its final value 47 to 55 us after a
0.5 us supply ramp at the five corners (the bias power-up deck of the block tests,
on the schematic, commit ca687ff). Calibration measures the keeper current that
PBIAS sets, so it must not start earlier. CLK must run during this wait, because
the timing block's registers come up in no fixed state, and a register that flips
at the first CLK rise moves PBIAS by about 1.3 mV at tt (2% of a unit's current),
which takes tens of microseconds to recover (a probe unit in a copy of the current
bench's deck before the nodesets of commit 5054703, extracted slices and schematic
bias). The sign-off benches do not simulate this wait. They start from the DC
operating point with VDD, V_CG and IREF at their final values and the timing
block's registers as a CLK rise in reset leaves them, which is the state the
power-up order gives when RST_N is released. At tt a DAC unit then carries 20.005
nA at the release, its settled value (the same probe on commit 5054703).

## Modes

| Mode | Entry | Behaviour |
| --- | --- | --- |
| Read, 1 MHz | RATE = 0 | One read a cycle while RD is high |
| Fast read, 4 MHz | RATE = 1 | The same read cycle at 250 ns, from a VDD of 1.5 V |
| Low power, 125 kHz | RATE = 2 | The same read cycle at 8 us |
| Power-down | PD high | Every channel idle (INIT high, RP low, EN low), PBIAS pulled to VDD, so that no DAC unit conducts and IREF may stop. TRIM and DOUT are kept, RD is ignored |
| Wake-up | PD low | Reads run from the rise that samples PD low, at the kept code and with no wait |
| Recalibration | CAL rise, or RST_N | The calibration of a reset without the reset. CAL_DONE falls at its start and rises at its end, DOUT holds and RD is ignored meanwhile |

RATE gives the controller the clock period, so that the hold test of a
calibration lasts one 8 us window at every rate: 8 cycles at 1 MHz, 32 at 4 MHz
and 1 at 125 kHz. RATE = 3 acts as 0. RATE may change between reads, and a
calibration runs at the RATE set while it runs.

PD and CAL are sampled on the CLK rise. Either takes effect at the first rise at
which no read is taken into the macro, which is the rise that ends a read in
flight, and that read's DOUT is updated at the following fall. A read requested
at the rise that samples PD or CAL is not taken. CLK must run two more rises after
PD rises and may then stop low, as a clock gate leaves it. The controller then
raises PDM, the timing block drives PDB low, and a pfet in vicra_bias (0.42/1 um)
pulls PBIAS to VDD. IREF may then stop. The macro draws only leakage in
power-down, most of it the slices' own, which PBIAS does not set: 0.59 nA at tt and
5.17 nA at ff_hot with IREF off (the power-down bench, extracted slices with the
schematic timing block and bias, CI run of commit 220e3fe).

When PD falls, the rise that samples it low takes a read if RD is high. PBIAS
settles back from VDD on its 135 DAC gates at 20 nA, and the keeper current is
within 1% of its value before power-down 59.4 to 68.2 us after PD falls (the same
run, fs_hot to sf_cold). Reads do not
wait for it (design review, case P4). A '1' needs the keeper only against column
leakage, and the first reads after power-down at 125 kHz read without error at
every corner (the same run). A calibration does wait. A calibration that PD stopped
starts again from code 0 when PD falls, and a CAL that arrived in power-down runs
then. Both show at once on the pins (CAL_DONE low, TRIM at 0), but the first
replica step waits twelve hold windows (96 us) from PDM's fall, so that the hold
test measures a settled keeper current.

Calibration takes these numbers of CLK rises to CAL_DONE in the logic bench, on
the real-number model (the same run), when code 0 passes and when every code fails. From PD's fall the count
takes in the wake-up wait.

| RATE | From the CAL rise | From PD's fall |
| --- | --- | --- |
| 0 (1 MHz) | 10 to 145 (10 to 145 us) | 106 to 241 (106 to 241 us) |
| 1 (4 MHz) | 34 to 529 (8.5 to 132 us) | 418 to 913 (105 to 228 us) |
| 2 (125 kHz) | 3 to 33 (24 to 264 us) | 15 to 45 (120 to 360 us) |

After a reset the calibration takes 13 cycles at 1 MHz at every corner, where code
0 passes (the cal bench, extracted slices, the same run).

## Layout

The slice vicra_sa is drawn by layout/vicra_sa.tcl, a Magic script that places the
kit's own device generators and wires them with plain boxes. It is 25.54 x 17.10 um
(436.73 um2) and carries 113.0 fF of wiring capacitance in its extraction (`signoff
extract signoff/vicra_sa.toml vicra_sa` on this release's layout). Its transistors
are turned by 90 degrees in one row of pfet and nfet columns in the lower half,
with C_R beside the keeper so that BL stays short, and RP runs on C_R's bottom
plate at the side away from the next slice's BL. A local column inverts EN for
the slice, between gate S and M3 to M6, so only one phase of EN is shared. The
DAC row above holds 17 identical units at a 1.45 um pitch: the fifteen units in
the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, mirrored about the group 0 unit, and a
dummy at each end on the units' poly with its drain tied to its source at VDD.
VDD, VSS and the shared lines run straight across the cell, so nine slices placed
side by side share them. BL leaves at the bottom edge and Q at the top.

![vicra_sa layout](doc/vicra_sa_layout.png)

| Shared line | Metal | Height (um) |
| --- | --- | --- |
| VSS | met1 | 0 to 0.48 |
| RPI | met2 | 3.75 |
| INIT | met2 | 4.2 |
| EN | met2 | 6.0 |
| VDD | met1 | 8.96 to 9.44 |
| PBIAS | met2 | 10.95 |
| TB0 to TB3 | met2 | 15.6, 16.0, 16.4, 16.8 |

`make layout` writes build/layout/vicra_sa.gds, vicra_sa_replica.gds and
vicra_core.gds, `make lvs` extracts the slice and matches it against
cells/vicra_sa.spice (signoff extract, which runs Magic and netgen), and `make pex`
checks the capacitance-only netlist that every bench simulates. `make layout-png`
redraws the slice's picture from the GDS with KLayout.

The replica slice vicra_sa_replica is drawn by the same script
(layout/vicra_sa_replica.tcl selects the variant). Its C_R is 7.75 um square, which
widens it to 27.29 um, and its RPI, INIT and EN lines end 0.3 um short of its east
edge, so they are cut from the data lines. Its extraction carries its own wire, so
its schematic has no estimated wire loads.

### Core

The core vicra_core is drawn by layout/vicra_core.tcl. It places, west to east, the
replica slice, a feed strip 2.6 um wide, data slices 0 to 3, a bias strip 5.24 um
wide and data slices 4 to 7. Every strip is 17.10 um high and continues the rails,
the nwell, the tap rows and the shared lines, so VDD, VSS, PBIAS and TB0 to TB3 are
joined by abutment. INITD, RPD and END come down the feed strip on metal3 onto the
data lines, which run on through the bias strip. The bias strip holds the reference
unit XB1 at the DAC rows' height and 1.45 um pitch between two dummies on its poly,
and the power-down pull-up XPU below it. The slices' labels are dropped when the
core is flattened, so the GDS carries only the core's pins. The core is 239.45 x
17.10 um (4094.6 um2) and carries 1044.7 fF of wiring capacitance (signoff run of
signoff/vicra_core.toml on commit 4015a5e).

| Pin | Edge | Metal | Centre (um) |
| --- | --- | --- | --- |
| INITR, RPR, ENR | west | met2 | y = 4.2, 3.75, 6.0 |
| TB0 to TB3 | west | met2 | y = 15.6, 16.0, 16.4, 16.8 |
| VSS, VDD | west | met1 | rails from y = 0 to 0.48 and 8.96 to 9.44 |
| END, INITD, RPD | top | met3 | x = 27.89, 28.59, 29.29 |
| PDB, PBIAS | top | met3 | x = 134.14, 135.65 |
| QR | top | met3 | x = 1.2 |
| Q0 to Q3 | top | met3 | x = 31.09, 56.63, 82.17, 107.71 |
| Q4 to Q7 | top | met3 | x = 138.49, 164.03, 189.57, 215.11 |
| BLR | bottom | met4 | x = 12.2 |
| BL0 to BL3 | bottom | met4 | x = 42.09, 67.63, 93.17, 118.71 |
| BL4 to BL7 | bottom | met4 | x = 149.49, 175.03, 200.57, 226.11 |

The core bench (benches/core.sp) reads the extracted core alone at trim code 8 with
IREF at 20 nA and PDB high. The data and replica channels are driven by ideal
sources in the timing block's order, and every slice reads its own 16-cell column.
A first read ramps every data line up through its sensing inverter's trip, as the
margin bench's probe does, and the next two read 01010101 and 10101010, so each
'1' is taken at EN's fall with both neighbours reading '0'. In the same signoff run
every read was right:

| Corner | Sensing time (ns) | Lowest '1' above the trip (mV) |
| --- | --- | --- |
| tt | 1.41 | 1040 |
| ss_cold | 0 | 751 |
| ff_hot | 0.89 | 1161 |
| fs_hot | 1.43 | 739 |
| sf_cold | 0 | 1227 |

## Real-number model

model/vicra_macro.sv models the nine slices, their timing and bias, and the
replica column in SystemVerilog reals, driven by vicra_ctrl. A read starts t_rp
after the CLK rise, where every active line starts at V_start = VDD·C_R/(C_R +
C_S) and moves at the net current over C_R + C_S: an erased cell's current less
I_ref for a '0', I_ref less the column's leakage for a '1', clipped to the rails.
The latch takes the level against the sensing inverter's trip when EN falls after
the CLK rise that ends the read, as the circuit does. The replica channel runs the
same equations on its own C_R and C_SR, with HOLD_R skipping its resets.

The supply charge per bit of a read is VDD·(C_R + C_P) for a '0'. A '1' costs
C_R(VDD - V_start) at RP's rise, the C_S share of the keeper's charge, and
c_init·V_end when INIT empties it, where the keeper's charge is I_ref times the
time below VDD and never more than (C_R + C_S)(VDD - V_start). When the next
read's row has an erased cell on the line, that cell empties the '1' from the
bench's word-line change, 5 to 6 ns after the CLK rise, until INIT rises, and the
model charges C_R times the line's loss over that time (t_init from the timing
block's lines run). While a '1' rests near the trip, INV1 and the sensing inverter
conduct, and the model adds that current for each '1'. The static current of the
macro, IREF's 20 nA included, flows all the time. Every parameter comes from block
runs that the model bench makes at the same corner through the sign-off's netlist
(benches/model.py): C_R, C_P, c_init and t_init from the timing block driving
eight extracted slices on its own supply, C_S and C_SR from V_start, the DAC unit,
leakages and cell currents from DC decks, the trip from a ramp, and the static
current from an idle run of the whole macro. At 1 MHz a '1' costs less than a '0'
at tt, ff_hot and sf_cold, because the RP driver returns the keeper's charge into
C_R to VDD. At ss_cold and fs_hot FF costs more than 00 at 1 MHz, because the
bench's next row empties each '1' before INIT rises, and at 125 kHz FF costs more
than 00 at tt, ff_hot and fs_hot, where the keeper holds each '1' through the long
cycle.

The model takes PDM from the controller. While PDM is high no keeper current flows
and the macro draws i_pd. After PDM falls the keeper current stays off for
t_settle, the time PBIAS takes to settle, which the logic bench sets to the power-down
bench's slowest corner, and then returns at the calibrated code. The model knows no
clock period of its own, so RATE reaches it only through the controller's hold
windows and the testbench's clock.

## Results

Figures from the CI run of commit 220e3fe (.ci/run on a fresh clone with an empty
HOME): SIGNOFF PASS for vicra.toml and for vicra_sa.toml. The byte, current, cal,
margin, model and pd benches simulate the eight data slices extracted from the
drawn layout (capacitance only). The timing block, bias, replica slice and columns
are schematics, so signoff labels these rows "met on the schematic". The
datasheet, [doc/datasheet.md](doc/datasheet.md), is written from the same run.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Read errors, A5 5A FF 00 at 1 MHz and 125 kHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read errors, A5 5A FF 00 at 4 MHz (project's own) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Sensing time, worst '0' | 200 ns | 1.61 ns | 0 ns | 1.01 ns | 2.43 ns | 0 ns | met |
| Lowest '1' at the decision, over VDD, every read | | 0.732 | 0.762 | 0.703 | 0.702 | 0.762 | |
| Highest '0' after RP, over VDD | | 0.42 | 0.35 | 0.41 | 0.46 | 0.35 | |
| Read current a bit, 00 at 1.8 V, 1 MHz | 2 uA | 0.275 uA | | | | | met |
| Read current a bit, charge budget (project's own) | 0.28 uA | 0.2751 uA | | | | | met |
| Current a bit at 1.5 V, 640 kHz, charge budget (project's own) | 0.15 uA | 0.1443 uA | | | | | met |
| Read current a bit, 00 at 4 MHz (project's own) | 1.2 uA at tt, 2 uA | 1.093 uA | 0.952 uA | 1.189 uA | 0.837 uA | 1.296 uA | met |
| Macro current in power-down, IREF off (project's own) | 1 nA at tt, 10 nA at ff_hot | 0.592 nA | 0.372 nA | 5.17 nA | 7.05 nA | 0.869 nA | met |
| Read errors of the first reads after power-down, 125 kHz (project's own) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| '1' margin above the trip, worst of 30 mismatch samples, gear at trtol 1 | 200 mV | | 478.4 mV | | | | met |
| Calibration cycles | 160 | 13 | 13 | 13 | 13 | 13 | met |
| Calibrated I_ref over a column's leakage | >= 1.5 | 619 | 764 | 149 | 723 | 540 | met |
| I_ref over max(6 x leakage, 3 LSB) | <= 1 | 0.33 | 0.33 | 0.33 | 0.33 | 0.33 | met |
| EN fall to INIT rise (project's own) | >= 3 ns | 5.41 ns | 11.5 ns | 3.92 ns | 9.13 ns | 4.05 ns | met |
| Model current against the transistors, worst of six windows | 10% | 3.3% | 3.8% | 4.8% | 3.2% | 4.1% | met |
| Stretch: read errors at 1.2 V, 1 MHz and 125 kHz | 0 | 0 | | | | | met |
| Stretch: current a bit at 1.5 V, 640 kHz | 1 uA | 0.144 uA | | | | | met |

The power-down current is taken with the clock stopped, 82 to 132 us after IREF
stops, once the DAC drains that the pull-up lifts above VDD have relaxed. At fs_hot,
where no row applies, the idle slices leak 7.05 nA. The 4 MHz reads at 1.8 V cost
1.093 uA a bit at tt, 4.0 times the 1 MHz figure, because the charge of a read is
the same at both rates (272.4 and 272.5 fC a bit for 00, the model bench's
transistor run). The lowest '1' at the
decision is now that of a 4 MHz read, which the keeper has had only 125 ns to lift.
The byte's 1.2 V run also reads at 4 MHz and gets every 4 MHz read wrong (48 bits),
because RP rises 155 ns after the CLK rise there, after the strobe. 4 MHz is
therefore given from 1.5 V, and the stretch row counts the 1 MHz and 125 kHz reads
that it names (Design failures, "4 MHz reads at 1.2 V").

The 1 MHz budget is met by 1.8% and the 640 kHz one by 3.8%. Release 3 plans 3%
under each for its larger C_R, which the 1 MHz row does not have yet (Design
failures, "Read charge over its budget"). At ss_cold and sf_cold, and at 1.2 V,
the erased cell discharges a '0' while RP is still rising, so the line never
reaches the sensing level of 0.35 VDD and the '0' is counted as sensed at once (0
ns). The 30 margin samples at ss_cold read from 478.4 mV up under gear at trtol
1. The earlier 296 mV (CI run of commit 868e2b0) came from trapezoidal integration
at trtol 7, which rang on the bit lines (Design failures, "Margin deck ringing
under trapezoidal integration").

The logic and flow rows of the same run: 0 failures in 1,650 checks of the logic
testbench (nominal 535, leaky 305, weak keeper 405, open replica 405) and 0
unknown controller outputs after reset release, 0 routing violations, and a worst
setup slack of 21.95 ns and a worst hold slack of 0.106 ns over the flow's slow and
fast corners with the 5% derate, at 1 us and 250 ns. At 1 us the worst setup slack
is 196.49 ns. Q's setup slack to the CLK fall is 486.78 ns at 1 us and 111.78 ns
at 250 ns, and its hold slack against EN's next rise 0.680 ns. DOUT is valid 0.64
ns (fast) to 3.26 ns (slow) after the CLK fall, and CAL_DONE 0.77 to 3.46 ns after
the CLK rise, from the routed netlist.

Other figures of the same run, on circuits that the modes left as they were:

| Figure | tt | ss_cold | ff_hot | fs_hot | sf_cold |
| --- | --- | --- | --- | --- | --- |
| C_R, the kit's MIM alone | 75.6 fF | 87.0 fF | 65.3 fF | 65.3 fF | 87.0 fF |
| BL to RP coupling of the drawn slice | 79.5 fF | 91.1 fF | 69.2 fF | 69.1 fF | 91.1 fF |
| C_S, from V_start on a data line | 28.4 fF | 28.0 fF | 28.1 fF | 29.1 fF | 27.3 fF |
| V_start on a data line over VDD | 0.737 | 0.765 | 0.711 | 0.704 | 0.769 |
| Replica slice's coupling | 128.7 fF | 146.4 fF | 112.3 fF | 112.4 fF | 146.4 fF |
| V_start on BLR over VDD | 0.681 | 0.722 | 0.641 | 0.643 | 0.718 |
| BLR's start above the replica slice's trip | 511 mV | 472 mV | 496 mV | 285 mV | 714 mV |
| Replica leakage over a data column's | 3.47 | 3.25 | 1.89 | 3.40 | 3.48 |
| INIT pulse | 31.7 ns | 56.1 ns | 25.5 ns | 52.4 ns | 24.1 ns |
| RP rise after INIT fall | 3.58 ns | 8.44 ns | 2.40 ns | 5.77 ns | 2.93 ns |
| RP rise after the CLK rise, earliest | 40.9 ns | 77.3 ns | 32.0 ns | 68.0 ns | 31.7 ns |
| INIT rise after the CLK rise, latest | 6.45 ns | 13.03 ns | 4.54 ns | 10.54 ns | 4.92 ns |
| Timing block's charge a bit a read | 85.9 fC | 67.9 fC | 103.1 fC | 73.5 fC | 97.5 fC |
| Worst kick of INIT on the read-pulse lines | 195 mV | 222 mV | 151 mV | 172 mV | 146 mV |
| Charge a bit of a 1-to-0 row change before INIT rises (model) | 16.8 fC | 116.4 fC | 0 | 83.8 fC | 0 |
| Lowest bit line over the byte run | -43 mV | -44 mV | -49 mV | -32 mV | -51 mV |
| Trim code | 1 | 1 | 1 | 1 | 1 |

The model bench's currents a bit, transistors then model:

| Read | tt | ss_cold | ff_hot | fs_hot | sf_cold |
| --- | --- | --- | --- | --- | --- |
| 00 at 1 MHz | 0.275 / 0.274 uA | 0.240 / 0.240 uA | 0.301 / 0.297 uA | 0.213 / 0.213 uA | 0.326 / 0.325 uA |
| FF at 1 MHz | 0.264 / 0.263 uA | 0.263 / 0.259 uA | 0.291 / 0.294 uA | 0.237 / 0.231 uA | 0.273 / 0.276 uA |
| 00 at 4 MHz | 1.093 / 1.087 uA | 0.952 / 0.954 uA | 1.189 / 1.177 uA | 0.837 / 0.838 uA | 1.296 / 1.293 uA |
| FF at 4 MHz | 1.012 / 0.998 uA | 0.991 / 0.968 uA | 1.107 / 1.112 uA | 0.873 / 0.853 uA | 1.063 / 1.056 uA |
| 00 at 125 kHz | 36.7 / 36.5 nA | 32.2 / 32.3 nA | 40.4 / 39.9 nA | 30.0 / 30.1 nA | 43.0 / 42.9 nA |
| FF at 125 kHz | 39.0 / 37.7 nA | 32.2 / 31.0 nA | 45.6 / 43.4 nA | 35.6 / 34.4 nA | 41.3 / 39.6 nA |

The blocks alone, at the fourteen crossings of `make crossings`
(doc/crossings.rst, schematic, run on the cells of commit 63339d1), met every
limit: the smallest EN-to-INIT gap was 3.50 ns and the smallest RP rise after
INIT 2.32 ns, both on the replica channel at ff, 1.98 V, 0 C, where RP also rises
earliest, 27.6 ns after the CLK rise. INIT spans 21.4 to 56.1 ns over the
crossings, and INIT rises at most 13.0 ns after the CLK rise. The word line must therefore be valid 27.6 ns after the CLK rise
that starts the read cycle.

`make mc` and `make sweep-vdd` were not rerun on this release's circuit: doc/mc.rst
and doc/sweep_vdd.rst still hold release 1's figures (125 fF C_R, commits named
there).

### Run time

Every deck prints ngspice's analysis time in its log, and CI sums them by bench
(tests/cpu_report.py). The time is that of the deck while it shares the machine,
so it grows with the load. In the CI run of commit 220e3fe, with the run of commit
0fede41 (the same benches, with the tests at normal priority beside the sign-off)
and that of commit 358ccff, before the modes:

| Bench | Runs | 220e3fe | 0fede41 | 358ccff |
| --- | --- | --- | --- | --- |
| byte | 5 corners and 1.2 V | 1197 s | 3582 s | 1921 s |
| current | tt, and 1.5 V at 640 kHz | 248 s | 831 s | 466 s |
| cal | 5 corners | 88 s | 150 s | 81 s |
| margin | 30 samples at ss_cold | 2634 s | 5834 s | 2960 s |
| model | 5 corners | 739 s | 1998 s | 921 s |
| pd | 5 corners | 620 s | 1363 s | |
| timing | 5 corners | 102 s | 328 s | 175 s |
| faults | keeper fault (clean and patched known-answer case), timing fault, power-down fault | 97 + 95 + 86 + 95 s | 152 + 127 + 138 + 159 s | 113 + 145 + 134 s |
| slice (vicra_sa.toml) | 5 corners | 29 s | 59 s | 41 s |
| all | | 6,030 s | 14,720 s | 6,957 s |

The CI run of commit 220e3fe took 933 s on an 8-core machine, within the budgets
of 10,000 s of ngspice time and 30 minutes. The run of commit 0fede41 took 2,150 s
and 14,720 s, over both (Design failures, "Run time over budget with the tests
beside the sign-off"), and that of commit 220efed, the first with the tests at the
lowest priority, 1,273 s and 8,272 s. Release 1's last CI runs took 8,567 to 9,568
s, with 4,296 s in the margin bench and 2,121 s in the byte.

## Use

Set up and run the main job, the byte at the typical corner:

```
make typ
```

`make typ` prints each word read against the expected one and the path of the
waveform table. Run the tests (measurement scripts, the controller testbench, and
the calibration cases at tt):

```
make test
```

Both stop at once with a plain message when a tool is missing, PDK_ROOT is not
set, or the kit is not under it.

After a margin run, `python3 tests/solver_check.py margin
build/signoff/vicra.sim.margin` reruns its worst and best samples with trapezoidal
integration at trtol 1 and reltol 1e-4, and fails when a margin moves by more than
5 mV. `python3 tests/solver_check.py gear build/signoff/vicra.sim.BENCH FOLDER`
reruns one corner or point of a bench under gear and prints every figure both
ways. Both rerun the decks of the run under signoff's own .spiceinit, in
build/solver_check.

`make cal` runs the cal bench at every corner and the calibration cases,
`make corners` runs the byte at every corner, `make blocks` runs the slice, timing
and controller decks of tests/cases at tt and the PBIAS pull-up's deck at ff_hot, and `make signoff` runs the whole
sign-off of the three configurations. `make layout` draws the slices and the core, and `make lvs`, `make pex` and `make
layout-png` check, extract and picture the slice. `make model` runs the model
bench at tt, `make logic` the logic testbench, and `make flow` takes the
controller through the stock OpenROAD flow. Four targets run outside CI and write
their records: `make mc` reads the byte over ten fixed-seed mismatch samples at tt
and at ss_cold (doc/mc.rst), `make crossings` runs the block benches at the
crossings beyond the five corners (doc/crossings.rst), `make sweep-vdd` finds the
first failing supply and plots the current against supply and read period
(doc/sweep_vdd.rst), and `make datasheet RUN='...'` writes
[doc/datasheet.md](doc/datasheet.md) from a sign-off run, the crossings and the
sweeps.

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the
project needs (`signoff help`). `signoff run signoff/vicra.toml` runs every bench
at the five corners of the specification and holds each figure to its limit, with
the eight data slices simulated from their extraction. The corners are tt (1.8 V,
27 C), ss_cold (1.5 V, 0 C, high R and C), ff_hot (1.98 V, 70 C, low R and C),
fs_hot (1.5 V, 70 C, low R and C) and sf_cold (1.98 V, 0 C, high R and C). fs trips
the inverters highest, so with the low MIM fs_hot gives the lowest '1', and sf_cold
gives the fastest nfet edges at the CLK rise and the highest V_start of a '0'.
`signoff run signoff/vicra_sa.toml` checks the drawn slice alone: DRC in KLayout and
Magic, LVS against cells/vicra_sa.spice, and its sensing time at the five corners.
The model, power-down (pd), logic, flow and timing benches are rows of vicra.toml.

Besides the specification's rows, vicra.toml holds rows of the project's own:

| Row | Figure | Limit | Corners |
| --- | --- | --- | --- |
| en_init_gap | EN fall to INIT rise, timing bench | at least 3 ns | every corner |
| read_current_budget | current a bit, 00 at 1.8 V and 1 MHz | at most 0.28 uA | tt |
| low_power_budget | current a bit, 00 at 1.5 V and 640 kHz | at most 0.15 uA | tt |
| read_errors_4mhz | read errors of the byte bench's 4 MHz reads | 0 | every corner |
| read_current_4mhz_typ | current a bit, 00 at 4 MHz, the model bench's transistor run | at most 1.2 uA | tt |
| read_current_4mhz | the same | at most 2 uA | every corner |
| pd_current_typ | macro current in power-down, IREF off | at most 1 nA | tt |
| pd_current_hot | the same | at most 10 nA | ff_hot |
| pd_read_errors | read errors of the first reads after power-down, 125 kHz | 0 | every corner |

`signoff run signoff/vicra_core.toml` checks the drawn core alone in the same way:
DRC, LVS against cells/vicra_core.spice, the locked sensing-time row and a row of
the project's own, core_one_margin (the lowest '1' at the decision above the
sensing inverter's trip, at least 200 mV at every corner). The drawn timing block
has locked limits of its own, which stand in `signoff/pending` until it is drawn.

signoff marks a row "met on the schematic" while any block of its bench is still a
schematic. In this release the timing block, the bias, the replica slice and the
columns are schematics, so every row that simulates the byte carries that label,
although its data slices are extracted. Seven faults are planted, each as a patch
to a copy of the tree:

| Fault | Slip | Caught by |
| --- | --- | --- |
| dac_unit_drain_open (vicra_sa.toml) | a DAC unit's drain left off its group line in the layout | LVS |
| replica_init_joined (vicra_core.toml) | the feed strip's INIT line drawn across the cut, so INITR and INITD are joined | LVS |
| keeper_gate_on_vdd | the keeper's M2 with its gate on VDD | the known-answer calibration case |
| rp_gate_onto_init | the data read-pulse gate's output written as INITD, so it fights the INIT driver and RPD floats | the read-current row at tt |
| trim_step_on_pass_dropped | the controller keeps the passing code instead of the next one | the logic bench |
| rd_taken_in_power_down | the controller takes RD while PD is high | the logic bench |
| pd_pullup_source_on_ground | the PBIAS pull-up's source on VSS, so in power-down it pulls PBIAS down and the reference unit conducts | the power-down current row at tt |

The timing fault also moves the figure that the model predicts, since the model's
C_P comes from the timing block's own run. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Tools and packages

| Tool or package | Use |
| --- | --- |
| ngspice 45 with d_cosim | every bench |
| Verilator | builds the controller for d_cosim (through ngspice's vlnggen) |
| Icarus Verilog | controller testbenches and the real-number model |
| Yosys, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME, sky130hd) | the controller's synthesis, place and route |
| sky130_fd_sc_hd | the controller's cells, slow and fast Liberty |
| sky130A PDK (sky130_fd_pr) | device models, and Magic's device generators and rules |
| Magic, netgen | layout, extraction and LVS (through signoff extract) |
| KLayout | DRC (through signoff) and the layout picture ($PYTHON_EXE) |
| signoff | sign-off |
| Python 3 (standard library only) | stimulus generator and measurement scripts |
| matplotlib (PyPI, installed by `make datasheet`) | the datasheet's plots |
| make, g++ | build |
