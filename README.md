# vicra

vicra is the read path of the embedded nonvolatile memory of a low-power SKY130
microcontroller. It reads one byte through eight voltage-type sense amplifiers.
Each slice couples its bit line up through a reading capacitor C_R (a
cap_mim_m3_1 of 7.75 x 7.75 um), lets the selected cell discharge it or not, and
holds a '1' against column leakage with a keeper limited to I_ref by a four-bit
current DAC. A ninth slice on a replica column trims I_ref at power-up. vicra
reads at 1 MHz, and at 125 kHz in low-power mode, from a 1.5 to 1.98 V supply over
0 to 70 C.

The analog macro is hand-written SPICE on sky130A. The controller `vicra_ctrl` is
SystemVerilog and runs inside ngspice through d_cosim and Verilator.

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
        | RP, EN/ENB    |                               |        |
        +---+-------+---+      IREF -> vicra_bias -PBIAS-+        |
            |       |                                  |        |
   INIT/RP/EN (data) INIT/RP/EN (replica)              |        |
            |       |                                  |        |
   +--------v--+  +-v----------+                       |        |
   | vicra_sa  |  | vicra_sa   |  each slice: vicra_rp (MN, RP driver, C_R),
   |  x 8      |  | replica    |  vicra_dac (15 units), vicra_keeper (M2, INV1),
   +-----+-----+  +-----+------+  vicra_out (M3-M6, latch, INV2) ------> Q
         |              |
      BL[7:0]          BLR
   16-cell columns   vicra_replica: 1 erased cell (WLE), 24 programmed cells (WLP)
```

## Layout

The slice vicra_sa is drawn by layout/vicra_sa.tcl, a Magic script that places the
kit's own device generators and wires them with plain boxes. It is 26.90 x 17.10 um
(459.99 um2) and carries 122.3 fF of extracted wiring capacitance (`signoff run
signoff/vicra_sa.toml`, CI). Its transistors are turned by 90 degrees in one row of
pfet and nfet columns in the lower half, with C_R beside the keeper so that BL stays
short, and RP runs on C_R's bottom plate at the side away from the next slice's BL.
The fifteen DAC units sit in one row above them in the order D 3 2 3 1 3 2 3 0 3 2 3
1 3 2 3 D, mirrored about the group 0 unit, with a shorted dummy (D) at each end. VDD,
VSS and the shared lines run straight across the cell, so nine slices placed side by
side share them. BL leaves at the bottom edge and Q at the top.

![vicra_sa layout](doc/vicra_sa_layout.png)

| Shared line | Metal | Height (um) |
| --- | --- | --- |
| VSS | met1 | 0 to 0.48 |
| RPI | met2 | 3.75 |
| INIT | met2 | 4.2 |
| ENB | met2 | 4.65 |
| EN | met2 | 6.0 |
| VDD | met1 | 8.96 to 9.44 |
| PBIAS | met2 | 10.95 |
| TB0 to TB3 | met2 | 15.6, 16.0, 16.4, 16.8 |

`make layout` writes build/layout/vicra_sa.gds, `make lvs` extracts it and matches it
against cells/vicra_sa.spice (signoff extract, which runs Magic and netgen), and `make
pex` checks the capacitance-only netlist that every bench simulates. `make layout-png`
redraws the picture from the GDS with KLayout.

## Results

Figures from the CI run of .ci/run on a fresh clone (TBD_RUN). The byte, current,
cal and margin benches of `signoff run signoff/vicra.toml` simulate nine slices
extracted from the drawn layout (capacitance only), with the timing block, bias and
replica column as schematics and the columns' estimated wire loads. The schematic
column of each corner comes from `signoff sim signoff/vicra.toml byte --schematic`
(all corners, this release's cells), in which the shared lines carry no wire load
because the wire now comes with the extraction. Current is the supply current of
the macro.

TBD_TABLE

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

### Run time

Every deck prints ngspice's analysis time in its log, and CI sums them by bench
(tests/cpu_report.py).

TBD_CPU

## Use

Set up and run the main job, the byte at the typical corner:

```
make typ
```

Run the tests (measurement scripts, the controller testbench, and the calibration
cases at tt):

```
make test
```

`make cal` runs the cal bench at every corner and the calibration cases,
`make corners` runs the byte at every corner, `make blocks` runs the slice, timing
and controller decks of tests/cases at tt, and `make signoff` runs the whole
sign-off.

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the
project needs (`signoff help`). `signoff run signoff/vicra.toml` runs every bench
at every corner that the specification's rows name and holds each figure to its
limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Read timing

A read requested by RD high at CLK rise k runs in the cycle from rise k+1 to rise
k+2, and DOUT takes the result at rise k+2. The word line must be settled before
RP rises in the read cycle (about 65 ns after rise k+1 at ss_cold) and held
until rise k+2. RD is ignored until CAL_DONE. V_CG must be settled before RST_N is
released.

## Tools and packages

| Tool or package | Use |
| --- | --- |
| ngspice 45 with d_cosim | every bench |
| Verilator | builds the controller for d_cosim (through ngspice's vlnggen) |
| Icarus Verilog | controller testbench |
| sky130A PDK (sky130_fd_pr) | device models |
| signoff | sign-off |
| Python 3 (standard library only) | stimulus generator and measurement scripts |
| make, g++ | build |
