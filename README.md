# vicra

vicra is the read path of the embedded nonvolatile memory of a low-power SKY130
microcontroller. It reads one byte through eight voltage-type sense amplifiers.
Each slice couples its bit line up through a reading capacitor C_R (a
cap_mim_m3_1 of 6 x 6 um), lets the selected cell discharge it or not, and holds a
'1' against column leakage with a keeper limited to I_ref by a four-bit current
DAC. A ninth slice on a replica column trims I_ref at power-up. The replica slice
keeps a larger C_R (7.75 x 7.75 um, 125 fF), so that its bit line starts well
above its trip during the hold test. vicra reads at 1 MHz, and at 125 kHz in
low-power mode, from a 1.5 to 1.98 V supply over 0 to 70 C.

The analog macro is hand-written SPICE on sky130A. The data slice is drawn in
Magic and simulated from its extraction, while the replica slice, the timing
block and the bias are simulated from their schematics. The controller
`vicra_ctrl` is SystemVerilog, runs inside ngspice through d_cosim and Verilator,
and is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow. A
real-number model of the macro in SystemVerilog carries the logic testbench and is
held to the transistors' read current.

## Block diagram

```
                 CLK  RST_N  RD                          DOUT[7:0] CAL_DONE CAL_FAIL
                  |     |     |                                ^
             +----v-----v-----v--------------------------------+------+
             |  vicra_ctrl: reset synchroniser, calibration FSM,       |
             |  read sequencer, output register (all on the CLK rise)  |
             +--+-------------------+---------------+-----------^------+
       ACT/STB/HOLD, WLE/WLP     TRIM[3:0]          Q[7:0], QR  |
                |                   |                           |
        +-------v-------+   +-------v------+                    |
  CLK ->| vicra_timing  |   | input        |                    |
        | registers,    |   | inverters    |--TB[3:0]--+        |
        | INIT pulse,   |   +--------------+           |        |
        | RP, EN        |                              |        |
        +---+-------+---+      IREF -> vicra_bias -PBIAS-+        |
            |       |                                  |        |
   INIT/RP/EN (data) INIT/RP/EN (replica)              |        |
            |       |                                  |        |
   +--------v--+  +-v----------------+                 |        |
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
| CLK | input | VSS to VDD | Read clock, 1 MHz, or 125 kHz in low-power mode. Calibration runs at 1 MHz |
| RST_N | input | VSS to VDD | Asynchronous reset, active low. Calibration starts at its release |
| RD | input | VSS to VDD | Read request, one read a CLK cycle while high, after CAL_DONE |
| IREF | input | 80 nA sunk | Reference current drawn from vicra_bias (4 x I_LSB). The pin sits at PBIAS, about VDD - 0.9 V at tt, which no bench measures |
| V_CG | input | 1.2 V | Control gate of the erased cells, including the replica's erased cell |
| V_CGP | input | V_CG - dV_T, 0 V in the benches | Control gate of the programmed cells of the replica column |
| BL[7:0] | inout | 0 to VDD | Data bit lines, one column of 16 cells each |
| BLR | inout | 0 to VDD | Replica bit line |
| WLE, WLP | output | VSS to VDD | Select lines of the replica's erased cell and of its 24 programmed cells |
| DOUT[7:0] | output | VSS to VDD | Read data, updated on the CLK rise that ends a read |
| CAL_DONE | output | VSS to VDD | Calibration finished |
| CAL_FAIL | output | VSS to VDD | Calibration finished at full scale without a pass |
| TRIM[3:0] | output | VSS to VDD | Calibrated code |

The word lines WL[15:0] of the data columns come from the microcontroller, as do
V_CG and V_CGP.

## Read timing

A read requested by RD high at CLK rise k runs in the cycle from rise k+1 to rise
k+2. INIT resets the bit lines after rise k+1, and RP then couples them up
through C_R. EN is NOR(stb_b, CLK), so it is high through the low half of the
read cycle, and the clocked inverter follows BL while it is high. The latch
decides when EN falls just after rise k+2, and `vicra_ctrl` takes Q into DOUT at
the same rise. The timing block delays INIT's start, so that EN falls at least
3 ns before INIT rises at every corner.

The word line must be valid before the earliest RP rise after rise k+1 over the
corners and crossings, and held until EN has fallen after rise k+2. The earliest
RP rise is 29.3 ns after the CLK rise, at ff, 1.98 V and 0 C in the timing
block's crossing runs. The datasheet gives the timing table of the run it is
written from, with DOUT's delay taken from the controller's routed netlist. RD is
ignored until CAL_DONE.

Power comes up in this order: VDD, then IREF and V_CG, then RST_N once PBIAS has
settled. PBIAS drives the gates of 153 DAC units and takes about 12 us to settle
from a supply ramp with 80 nA at tt, and calibration measures the keeper current
that PBIAS sets, so RST_N must be released after it. No bench of the sign-off
measures this settling time.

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

`make layout` writes build/layout/vicra_sa.gds, `make lvs` extracts it and matches it
against cells/vicra_sa.spice (signoff extract, which runs Magic and netgen), and `make
pex` checks the capacitance-only netlist that every bench simulates. `make layout-png`
redraws the picture from the GDS with KLayout. The replica slice
cells/vicra_sa_replica.spice is a schematic variant of the slice with its larger
C_R, and is not drawn.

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
time below VDD and never more than (C_R + C_S)(VDD - V_start). While a '1' rests
near the trip, INV1 and the sensing inverter conduct, and the model adds that
current for each '1'. The static current of the macro, IREF's 80 nA included,
flows all the time. Every parameter comes from block runs that the model bench
makes at the same corner through the sign-off's netlist (benches/model.py): C_R,
C_P and c_init from the timing block driving eight extracted slices on its own
supply, C_S and C_SR from V_start, the DAC unit, leakages and cell currents from
DC decks, the trip from a ramp, and the static current from an idle run of the
whole macro. A '1' costs less than a '0' in this circuit, because the RP driver
returns the keeper's charge into C_R to VDD (doc/failures.rst).

## Results

The tables of this section are release 1's, from its circuit with the 125 fF C_R in
every slice and the corners sf_hot and fs_cold. They are replaced by the figures of
the next CI run of this release, and the datasheet is written from that run.

Figures from the CI run of commit f6b6454, .ci/run on a fresh clone with an empty
HOME (the run of bae25d9 gave the same figures): SIGNOFF PASS for both vicra.toml
and vicra_sa.toml. The byte, current, cal, margin and model benches of `signoff run signoff/vicra.toml` simulate nine slices
extracted from the drawn layout (capacitance only), with the timing block, bias and
replica column as schematics and the columns' estimated wire loads. The schematic
figures of the byte come from `signoff sim signoff/vicra.toml byte --schematic`
(all corners, run on the cells of commit 78ce09d, which this release has not
changed), in which the shared lines carry no wire load because the wire comes with
the extraction. Current is the supply current of the macro. The datasheet,
[doc/datasheet.md](doc/datasheet.md), is written from the same run.

Each cell gives the extracted figure, then the schematic one where both were run.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Read errors, A5 5A FF 00 at 1 MHz and 125 kHz | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Sensing time, worst '0' of the byte | 200 ns | 2.60 / 2.25 ns | 4.06 / 3.47 ns | 1.77 / 1.53 ns | 0 / 0 ns | 4.12 / 3.68 ns |
| Sensing time, drawn slice alone (vicra_sa.toml) | 200 ns | 2.28 ns | 3.55 ns | 1.58 ns | 0 ns | 3.70 ns |
| Lowest '1' at the strobe, over VDD | | 0.839 / 0.872 | 0.860 / 0.893 | 0.817 / 0.853 | 0.834 / 0.872 | 0.841 / 0.877 |
| Average read current per bit, 00 at 1.8 V, 1 MHz | 2 uA | 0.410 uA | | | | |
| '1' margin above the trip, worst of 30 mismatch samples | 200 mV | | 569 mV | | | |
| Calibration cycles after reset release | 160 | 13 | 13 | 13 | 13 | 13 |
| Calibrated I_ref over a column's leakage | >= 1.5 | 619 | 764 | 149 | 144 | 765 |
| I_ref over max(6 x leakage, 3 LSB) | <= 1 | 0.33 | 0.33 | 0.33 | 0.33 | 0.33 |
| Model current against the transistors, worst of four | 10% | 4.85% | 5.27% | 4.42% | 5.26% | 4.58% |
| Stretch: read errors at 1.2 V | 0 | 0 / 0 | | | | |
| Stretch: current per bit at 1.5 V, 640 kHz | 1 uA | 0.214 uA | | | | |

The logic and flow rows are taken once:

| Row | Limit | Figure |
| --- | --- | --- |
| Logic testbench failures (four runs, 257 checks) | 0 | 0 |
| Unknown controller outputs after reset release | 0 | 0 |
| Routing violations of the controller (DRC and antenna) | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate | >= 0 | 398.1 ns |
| Worst hold slack, slow and fast corners, 5% derate | >= 0 | 0.17 ns |

The model bench's currents per bit (transistors with the extracted slices, then
the model), at 1 MHz and at 125 kHz:

| Read | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| 00 at 1 MHz | 0.410 / 0.396 uA | 0.354 / 0.354 uA | 0.432 / 0.413 uA | 0.305 / 0.305 uA | 0.332 / 0.328 uA |
| FF at 1 MHz | 0.254 / 0.257 uA | 0.209 / 0.210 uA | 0.288 / 0.292 uA | 0.205 / 0.208 uA | 0.216 / 0.218 uA |
| 00 at 125 kHz | 60.1 / 58.3 nA | 53.0 / 53.0 nA | 63.4 / 61.0 nA | 46.9 / 47.0 nA | 50.4 / 49.8 nA |
| FF at 125 kHz | 44.6 / 42.4 nA | 38.1 / 36.1 nA | 50.0 / 47.8 nA | 37.9 / 35.9 nA | 39.0 / 37.2 nA |
| I_ref + VDD·C_R/T at 1 MHz (the specification's equation) | 0.256 uA | 0.243 uA | 0.247 uA | 0.192 uA | 0.216 uA |

Other figures of the same run, all with the extracted slices:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| Calibrated code | 1 | 1 | 1 | 1 | 1 |
| Highest '0' after RP rises, over VDD | 0.50 | 0.40 | 0.50 | 0.22 | 0.56 |
| Lowest bit line over the byte run | -38 mV | -42 mV | -43 mV | -43 mV | -34 mV |
| I_ref at the calibrated code | 19.9 nA | 19.8 nA | 20.0 nA | 19.9 nA | 19.8 nA |
| Programmed leakage of a data column at BL = VDD | 32 pA | 26 pA | 134 pA | 138 pA | 26 pA |
| Hold-test resolution | 11.5 nA | 11.6 nA | 10.6 nA | 9.1 nA | 8.5 nA |
| C_R, the kit's MIM alone | 124.8 fF | 142.5 fF | 108.4 fF | 108.4 fF | 124.8 fF |
| BL to RP coupling of the drawn slice | 130.9 fF | 148.8 fF | 114.5 fF | 114.5 fF | 131.1 fF |
| C_S, from V_start on a data line | 29.0 fF | 28.8 fF | 28.8 fF | 27.5 fF | 29.4 fF |
| V_start on a data line over VDD | 0.82 | 0.84 | 0.80 | 0.81 | 0.82 |
| C_SR, from V_start on BLR | 61 fF | 56 fF | 61 fF | 56 fF | 57 fF |
| V_start on BLR over VDD | 0.67 | 0.72 | 0.64 | 0.66 | 0.69 |
| Idle current of the drawn slice (slice bench) | 0.03 nA | 0.02 nA | 0.43 nA | 0.00 nA | 0.02 nA |

The schematic figures come from `signoff sim signoff/vicra.toml byte --schematic`
at all corners, run on this release's cells before the solver was changed to KLU
(which moved no byte figure in the CI runs before and after it).

A '0' that its erased cell discharges while RP is still rising never reaches the
sensing level of 0.35 VDD, and is counted as sensed at once (0 ns). This happens at
sf_hot and at 1.2 V.

The margin's trip is that of each slice's own sensing inverter, read after the '1'
has been taken at the strobe, while a bench probe ramps the bit line up through it
and Q is watched. The delay of the inverter and INV2 makes the ramp read the trip
high, so the margin errs low.

Over fixed-seed mismatch (`make mc`, ten seeds each at tt and ss_cold, extracted
slices), every sample read the four patterns without error. The slowest '0' took
4.34 ns at tt and 8.28 ns at ss_cold, and the lowest '1' at its strobe was
0.833 VDD at tt and 0.855 VDD at ss_cold (doc/mc.rst). The block benches also ran
at the twelve crossings of process, supply, temperature and passives beyond the
five corners, and met every limit there (doc/crossings.rst, schematic).

Rows that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

### Supply and read period

`make sweep-vdd` (doc/sweep_vdd.rst, tt, extracted slices) read the byte without
error down to 1.00 V. The first failing supply is 0.95 V at 1 MHz, where RP rises
after the strobe, and 0.85 V at 125 kHz. Against the supply and the read period
the model stays within 7% of the transistors from 1.2 to 1.98 V and from 1 to 8
us. At 1.0 V, below the supply range, RP rises 445 ns after the clock rise and
the model reads FF at 1 MHz 34% low. The specification's equation I_R = I_ref +
VDD·C_R/T lies 34 to 39% below the transistors for 00 at 1 MHz and 1.5 to 1.98 V,
because it leaves out C_P. It comes within 4% of FF there only because C_P, C_S
and c_init, which a '1' costs, add up to about C_R.

### Run time

Every deck prints ngspice's analysis time in its log, and CI sums them by bench
(tests/cpu_report.py).

| Bench | Runs | ngspice time |
| --- | --- | --- |
| byte | 5 corners and 1.2 V | 355 to 410 s a corner, 210 s at 1.2 V, 2121 s in all |
| current | tt, and 1.5 V at 640 kHz | 328 s and 193 s |
| cal | 5 corners | 55 to 63 s a corner, 289 s in all |
| margin | 30 samples at ss_cold | 118 to 213 s a sample, 4296 s in all |
| model | 5 corners, four block decks and one byte deck each | 175 to 201 s a corner, 959 s in all |
| logic, flow | 1 each | no ngspice time (Icarus, and the flow in 2 threads) |
| keeper fault, clean and patched | 2 runs of the known-answer case | 298 s and 267 s |
| timing fault | read-current row at tt | 155 s |
| slice (vicra_sa.toml) | 5 corners | 16 to 20 s a corner, 91 s in all |
| all | | 8997 s, against a budget of 10,000 s |

The whole CI run took 1507 s on an 8-core machine, with the tests running beside
the sign-off (the run of bae25d9: 9203 s and 1574 s). The byte simulates 62 us,
the margin bench 19 us and the model bench's byte deck 38.5 us, each with the
calibration from reset release. The CI runs of bae25d9, f6b6454, be0a145 and
b79b567 gave the same figures in 9203, 8997, 9464 and 8567 s of ngspice time and
1574, 1507, 1577 and 1495 s of wall time, so the budget has 5 to 14% left, and the
margin bench takes almost half of it.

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

`make cal` runs the cal bench at every corner and the calibration cases,
`make corners` runs the byte at every corner, `make blocks` runs the slice, timing
and controller decks of tests/cases at tt, and `make signoff` runs the whole
sign-off of both configurations. `make layout`, `make lvs`, `make pex` and `make
layout-png` draw, check, extract and picture the slice. `make model` runs the model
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
The model, logic, flow and timing benches are rows of vicra.toml.

Besides the specification's rows, vicra.toml holds three rows of the project's
own: the EN-to-INIT gap of at least 3 ns (timing bench, every corner), and the
charge budget of the read current, at most 0.28 uA a bit reading '0' at 1.8 V and
1 MHz and at most 0.15 uA at 1.5 V and 640 kHz, both at tt. The drawn core and the
drawn timing block have locked limits of their own, which stand in
`signoff/pending` until they are drawn.

signoff marks a row "met on the schematic" while any block of its bench is still a
schematic. In this release the timing block, the bias, the replica slice and the
columns are schematics, so every row that simulates the byte carries that label,
although its data slices are extracted. Four faults are planted, each as a patch
to a copy of the tree:

| Fault | Slip | Caught by |
| --- | --- | --- |
| dac_unit_drain_open (vicra_sa.toml) | a DAC unit's drain left off its group line in the layout | LVS |
| keeper_gate_on_vdd | the keeper's M2 with its gate on VDD | the known-answer calibration case |
| rp_gate_onto_init | the data read-pulse gate's output written as INITD, so it fights the INIT driver and RPD floats | the read-current row at tt |
| trim_step_on_pass_dropped | the controller keeps the passing code instead of the next one | the logic bench |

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
