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

## Results

Schematic figures from `signoff run signoff/vicra.toml`, with estimated wire
loads; the core is not drawn yet, so no figure is extracted.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Read errors, A5 5A FF 00 at 1 MHz and 125 kHz | 0 | RESULT | RESULT | RESULT | RESULT | RESULT | signoff run, schematic |
| Average read current per bit, 00 at 1.8 V, 1 MHz | 2 uA | RESULT | | | | | signoff run, schematic |
| Sensing time, worst '0' | 200 ns | RESULT | RESULT | RESULT | RESULT | RESULT | signoff run, schematic |
| '1' margin above the trip, 30 mismatch samples | 200 mV | | RESULT | | | | signoff run, schematic |
| Calibration cycles after reset release | 160 | RESULT | RESULT | RESULT | RESULT | RESULT | signoff run, schematic |
| Calibrated I_ref over a column's leakage | >= 1.5 | RESULT | RESULT | RESULT | RESULT | RESULT | signoff run, schematic |
| I_ref over max(6 x leakage, 3 LSB) | <= 1 | RESULT | RESULT | RESULT | RESULT | RESULT | signoff run, schematic |
| Model current against the transistors | 10% | not built | | | | | |
| Stretch: reads at 1.2 V | 0 errors | RESULT | | | | | signoff run, schematic |
| Stretch: current at 1.5 V, 640 kHz | 1 uA | RESULT | | | | | signoff run, schematic |

Rows that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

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

`make cal` runs the cal bench at every corner and the calibration cases.
`make signoff` runs the whole sign-off.

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the
project needs (`signoff help`). `signoff run signoff/vicra.toml` runs every bench
at every corner that the specification's rows name and holds each figure to its
limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Read timing

A read requested by RD high at CLK rise k runs in the cycle from rise k+1 to rise
k+2, and DOUT takes the result at rise k+2. The word line must be settled before
RP rises in the read cycle (50 ns after rise k+1 at the slowest corner) and held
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
