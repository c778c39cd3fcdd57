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

Figures from `signoff run signoff/vicra.toml` in CI (.ci/run on a fresh clone), on
the schematic with estimated wire loads. The core is not drawn yet, so no figure
is extracted. Current is the supply current of the macro.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Read errors, A5 5A FF 00 at 1 MHz and 125 kHz | 0 | 0 | 0 | 0 | 0 | 0 |
| Average read current per bit, 00 at 1.8 V, 1 MHz | 2 uA | 0.339 uA | | | | |
| Sensing time, worst '0' | 200 ns | 2.4 ns | 4.0 ns | 1.6 ns | 1.2 ns | 3.9 ns |
| '1' margin above the trip, worst of 30 mismatch samples | 200 mV | | 644 mV | | | |
| Calibration cycles after reset release | 160 | 13 | 13 | 13 | 13 | 13 |
| Calibrated I_ref over a column's leakage | >= 1.5 | 620 | 764 | 159 | 144 | 767 |
| I_ref over max(6 x leakage, 3 LSB) | <= 1 | 0.33 | 0.33 | 0.33 | 0.33 | 0.33 |
| Model current against the transistors | 10% | not built | | | | |
| Stretch: read errors at 1.2 V | 0 | 0 | | | | |
| Stretch: current per bit at 1.5 V, 640 kHz | 1 uA | 0.183 uA | | | | |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| Calibrated code | 1 | 1 | 1 | 1 | 1 |
| Lowest bit line over the byte run | -49 mV | -50 mV | -46 mV | -50 mV | -42 mV |
| I_ref at the calibrated code | 19.9 nA | 19.8 nA | 21.3 nA | 19.9 nA | 19.9 nA |
| Programmed leakage of a data column at BL = VDD | 32 pA | 26 pA | 134 pA | 138 pA | 26 pA |
| Hold-test resolution | 11.9 nA | 11.9 nA | 10.9 nA | 9.3 nA | 8.7 nA |
| C_R | 124.8 fF | 142.5 fF | 108.4 fF | 108.4 fF | 124.8 fF |
| C_SR, from V_start on BLR | 57 fF | 52 fF | 57 fF | 54 fF | 54 fF |
| V_start on BLR over VDD | 0.69 | 0.73 | 0.66 | 0.67 | 0.70 |

The margin's trip is that of each slice's own sensing inverter, read in a second
read while a bench probe ramps the bit line up through it. The inverter's delay
makes the ramp read the trip high, so the margin errs low.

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
