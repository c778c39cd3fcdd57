# vicra

vicra is the read path of the embedded nonvolatile memory of a low-power SKY130
microcontroller. It reads one byte through eight voltage-type sense amplifiers.
Each slice couples its bit line up through a reading capacitor C_R, lets the
selected cell discharge it or not, and holds a '1' against column leakage with a
keeper limited to I_ref by a four-bit current DAC. A ninth slice on a replica
column trims I_ref at power-up and again on request. vicra reads at 1 MHz, at 4
MHz and at 125 kHz in low-power mode, from a 1.5 to 1.98 V supply over 0 to 70 C,
and powers down with its reference current stopped.

The IP has two parts. The analog macro `vicra_macro` (cells/vicra_macro.spice) is
hand-written SPICE on sky130A and joins the timing block `vicra_timing` and the
core `vicra_core`. The controller `vicra_ctrl` is SystemVerilog, placed and routed
on sky130_fd_sc_hd by the stock OpenROAD flow. The SystemVerilog top `vicra`
(rtl/vicra.sv) joins the controller to the macro's real-number model for logic
simulation. Pins, levels, timing, modes, currents and views are given in the
[datasheet](doc/datasheet.md).

With the tools below installed and PDK_ROOT pointing at the folder that holds
sky130A, build everything and read the byte at the typical corner:

```
make build
make typ
```

Both stop at once with a plain message when a tool is missing, PDK_ROOT is not
set, or the kit is not under it.

## Block diagram

```
      CLK RST_N RD RATE[1:0] PD CAL              DOUT[7:0] CAL_DONE CAL_FAIL
       |    |    |     |      |   |                        ^
  +----v----v----v-----v------v---v------------------------+-------------+
  | vicra_ctrl: reset synchroniser, calibration FSM, modes,              |
  | read sequencer (CLK rise), output register (CLK fall)                |
  +----+------------------------+-------------+--------------------^-----+
       | ACTD STBD ACTR HOLDR   | PDM         | TRIM[3:0]          | Q[7:0], QR
       | STBR WLEI WLPI         |             |                    |
  +----v------------------------v-------------v--------------------+-----+
  | vicra_macro                                                          |
  |  +--------------------------+          +--------------------------+  |
  |  | vicra_timing             | INIT RP  | vicra_core               |  |
  |  | CLK latches, INIT pulse, | EN, PDB, | vicra_sa x 8             |  |
  |  | RP and EN drivers, PDB,  |--------->| vicra_sa_replica (125 fF)|  |
  |  | trim inverters           | TB[3:0]  | vicra_bias: IREF diode,  |  |
  |  +--------------------------+          | PBIAS pull-up            |  |
  |                                        +--------------------------+  |
  +-------+----------------------------------+--------------+------+-----+
          | WLE, WLP                         | BL[7:0]      | BLR  | IREF
   replica column: 1 erased cell (WLE),  16-cell data columns      20 nA sunk
   24 programmed cells (WLP)             of the memory array
```

CLK reaches the macro as well as the controller. The timing block is placed west
of the core in the drawn macro.

## Results

Figures from the CI run of commit c35cb0d, in which vicra_sa, vicra_core and
vicra_timing ended with SIGNOFF PASS and vicra with SIGNOFF OPEN, its open rows being
the three charge rows that `signoff/pending` lists. Every bench of the byte simulated the whole macro from
its extraction: the drawn core (eight data slices, the replica slice and the bias)
and the drawn timing block, with the wires between them. The signoff command
labels a row "met on the schematic" while any block of its bench is a netlist
that was never drawn. Here those are the memory's data and replica columns, which
are bench models and not part of the IP, and the keeper, output stage, DAC and
bias cells that the cal and model benches' block runs place alone. Rows marked as
the project's own are budgets tighter than the specification or rows that it does
not name.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Read errors, A5 5A FF 00 at 1 MHz and 125 kHz | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| Read errors, A5 5A FF 00 at 4 MHz (project's own) | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| Sensing time, worst '0' | 200 ns | 1.64 ns | 0 ns | 0.99 ns | 2.57 ns | 0 ns | met on the schematic |
| Sensing time, drawn core alone | 200 ns | 1.41 ns | 0 ns | 0.886 ns | 1.43 ns | 0 ns | met |
| Lowest '1' at the decision over the trip, neighbours at '0', drawn core alone (project's own) | at least 200 mV | 1,040 mV | 751 mV | 1,161 mV | 739 mV | 1,227 mV | met |
| Sensing time, drawn slice alone | 200 ns | 1.27 ns | 0 ns | 0.793 ns | 1.91 ns | 0 ns | met |
| EN fall to INIT rise, drawn timing block alone (project's own) | at least 3 ns | 9.04 ns | 18.9 ns | 6.20 ns | 15.1 ns | 6.83 ns | met |
| Read current a bit, 00 at 1.8 V, 1 MHz | 2 uA | 0.327 uA | | | | | met on the schematic |
| The same, charge budget (project's own) | 0.28 uA | 0.327 uA | | | | | missed, pending after three attempts |
| Read current a bit, 00 at 1.5 V, 640 kHz, charge budget (project's own) | 0.15 uA | 0.172 uA | | | | | missed, pending after three attempts |
| Read current a bit, 00 at 4 MHz (project's own) | 2 uA | 1.305 uA | 1.127 uA | 1.437 uA | 1.013 uA | 1.529 uA | met on the schematic |
| The same at tt (project's own) | 1.2 uA | 1.305 uA | | | | | missed, pending after three attempts |
| Macro current in power-down, IREF off (project's own) | 1 nA at tt, 10 nA at ff_hot | 0.595 nA | 0.372 nA | 5.20 nA | 7.06 nA | 0.868 nA | met on the schematic |
| Read errors of the first reads after power-down, 125 kHz (project's own) | 0 | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| '1' margin above the trip, worst of 30 mismatch samples | 200 mV | | 478 mV | | | | met on the schematic |
| Calibration cycles after reset release | 160 | 13 | 13 | 13 | 13 | 13 | met on the schematic |
| Calibrated I_ref over a column's leakage | at least 1.5 | 619 | 764 | 149 | 723 | 540 | met on the schematic |
| I_ref over max(6 x leakage, 3 LSB) | at most 1 | 0.33 | 0.33 | 0.33 | 0.33 | 0.33 | met on the schematic |
| Model current against the transistors, worst of six windows | 10% | 2.2% | 2.6% | 2.9% | 2.7% | 2.4% | met on the schematic |
| Logic bench failures | 0 | 0 | | | | | met |
| Controller setup and hold slack, slow and fast corners | 0 ns | 21.9 and 0.106 ns | | | | | met |
| Stretch: read errors at 1.2 V, 1 MHz and 125 kHz | 0 | 0 | | | | | met on the schematic |
| Stretch: current a bit at 1.5 V, 640 kHz | 1 uA | 0.172 uA | | | | | met on the schematic |
| ngspice time of the whole sign-off (project's own) | 10,000 s | 17,871 s | | | | | missed, pending |
| CI wall time on 8 cores (project's own) | 30 minutes | 50.7 minutes | | | | | missed, pending |

The three charge rows are missed because the drawn timing block's wire carries
about 130 fC a bit where the budget leaves about 84 fC; the run-time rows because
this host runs the same decks 2.5 to 3.9 times as long as the host that set the
budget. Both are told in doc/failures.rst.

## Macro

`vicra_macro` is 317.35 x 40.99 um (13,008 um2), the timing block west of the core,
with its pins on metal and its LEF abstract (build/layout/vicra_macro.lef, made by
`make layout`). Its picture is doc/vicra_macro_layout.png. Areas and wiring
capacitance are those of each block's own sign-off run in the CI run named above:

| Block | Size | Area | Wiring capacitance |
| --- | --- | --- | --- |
| Data slice `vicra_sa` | 25.54 x 17.10 um | 437 um2 | 113.0 fF |
| Core `vicra_core` | 239.45 x 17.10 um | 4,095 um2 | 1,044.7 fF |
| Timing block `vicra_timing` | 76.20 x 38.49 um | 2,933 um2 | 579.7 fF |
| Macro `vicra_macro` | 317.35 x 40.99 um | 13,008 um2 | 1,690.8 fF |

The model bench's block runs of the extracted blocks and the extracted macro split
the charge of a '0' read a bit at tt, 1.8 V, 1 MHz into
C_R's coupling (79.7 fF, 143.5 fC), the slices' own devices (21.8 fF, 39.2 fC),
the timing block (72.2 fF, 129.9 fC), the wires between core and timing block
(5.8 fF, 10.5 fC) and the static current (2.6 fC a microsecond). A change of Q
adds 13.4 fF of Q's wire and latch (CI run named above).

## Make targets

| Target | Does |
| --- | --- |
| `make build` | checks the tools and the kit, builds the controller for d_cosim, lints the top `vicra`, checks the generated stimulus and draws the slice |
| `make typ` | reads the byte at tt and prints each word against the expected one |
| `make test` | measurement-script tests, the controller's reset testbench, the read-contract and calibration cases |
| `make corners`, `make cal` | the byte, or calibration, at every corner |
| `make logic`, `make model`, `make flow` | the logic testbench through `vicra`, the model against the transistors at tt, the controller through the stock flow |
| `make layout`, `make lvs`, `make pex`, `make layout-png` | draw, check, extract and picture the layout |
| `make macro-png` | pictures the drawn macro in doc/vicra_macro_layout.png |
| `make signoff` | the whole sign-off of every configuration |
| `make mc`, `make crossings`, `make sweep-vdd` | records outside CI (doc/mc.rst, doc/crossings.rst, doc/sweep_vdd.rst) |
| `make datasheet RUN='...'` | writes [doc/datasheet.md](doc/datasheet.md) from a sign-off run |

## Planted faults

Each fault is a patch applied to a copy of the tree by the sign-off.

| Fault | Slip | Caught by |
| --- | --- | --- |
| dac_unit_drain_open (vicra_sa.toml) | a DAC unit's drain left off its group line in the layout | LVS |
| replica_init_joined (vicra_core.toml) | the replica slice's INIT left joined to the data INIT at the core's cut | LVS |
| keeper_gate_on_vdd | the keeper's M2 with its gate on VDD | the known-answer calibration case |
| rp_gate_onto_init | the data read-pulse gate's input and output swapped, drawn and written alike, so it drives INITD against the INIT driver | the read-current row at tt |
| trim_step_on_pass_dropped | the controller keeps the passing code instead of the next one | the logic bench |
| rd_taken_in_power_down | the controller takes RD while PD is high | the logic bench |
| pd_pullup_source_on_ground | the PBIAS pull-up's source on VSS, drawn and written alike, so the reference unit conducts in power-down | the power-down current row at tt |

## Tools and packages

| Tool or package | Use |
| --- | --- |
| ngspice 45 with d_cosim | every bench |
| Verilator | builds the controller for d_cosim (through ngspice's vlnggen), and lints `vicra` |
| Icarus Verilog | controller testbenches, the top `vicra` and the real-number model |
| Yosys, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME, sky130hd) | the controller's synthesis, place and route |
| sky130_fd_sc_hd | the controller's cells, slow and fast Liberty |
| sky130A PDK (sky130_fd_pr) | device models, and Magic's device generators and rules |
| Magic, netgen | layout, extraction and LVS (through signoff extract) |
| KLayout | DRC (through signoff) and the layout picture ($PYTHON_EXE) |
| signoff | sign-off |
| Python 3 (standard library only) | stimulus generator and measurement scripts |
| matplotlib (PyPI, installed by `make datasheet`) | the datasheet's plots |
| make, g++ | build |
