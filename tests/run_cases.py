#!/usr/bin/env python3
"""Calibration cases at the typical corner: a known answer with real leakage,
and a replica column whose erased cell is missing.

A case that fails and is listed in signoff/pending under cases:NAME is printed
as a listed miss and does not fail the run."""

import os
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

LEAF_CELLS = ["vicra_rp", "vicra_rp_replica", "vicra_dac", "vicra_bias", "vicra_keeper",
              "vicra_out", "vicra_replica", "vicra_timing", "vicra_sa_replica"]
SHARED_LINES = ["RPI", "INIT", "EN", "PBIAS", "TB0", "TB1", "TB2", "TB3"]
SLICE_WIRE = "3.3f"
TARGET_REPLICA_LEAK = 100e-9
FAST_RISES = 80
SLOW_PERIOD = 8e-6


def typical_header(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise cal.CalError("PDK_ROOT is not set")
    path = Path(folder) / "header.spice"
    path.write_text(f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    ".option klu\n.temp 27\n.param vdd=1.8\n")
    return path


def schematic_slice():
    """The slice's schematic with an estimate of the shared lines' wire across
    one slice, which the drawn slice's extraction carries in the benches."""
    text = (ROOT / "cells" / "vicra_sa.spice").read_text()
    wire = "\n".join(f"cwire{line.lower()} {line} VSS {SLICE_WIRE}" for line in SHARED_LINES)
    return text.replace(".ends vicra_sa", f"* estimated wire\n{wire}\n.ends vicra_sa")


def leaf_netlist(folder, replica_text=None):
    """The leaf cells and the slice as one file; replica_text replaces the replica column."""
    parts = []
    for name in LEAF_CELLS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        if name == "vicra_replica" and replica_text is not None:
            text = replica_text
        parts.append(text.replace(".include ../benches/", f".include {ROOT}/benches/"))
    parts.append(schematic_slice())
    # the core's own includes name the cells already in this file
    core = (ROOT / "cells" / "vicra_core.spice").read_text()
    parts.append("\n".join(line for line in core.splitlines() if not line.lower().startswith(".include")))
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def sweep_gate(folder, header, rows, name):
    """Gate voltage of the programmed cells that makes a column leak the target.

    rows is the column text with the gate node VSWEEP; the line is held at 0.7 VDD."""
    deck = f"""gate sweep of a leaking column
.include {header}
.include {ROOT}/benches/fgcell.spice
vsupply VDD 0 {{vdd}}
vcg VCG 0 1.2
vwl WLON 0 {{vdd}}
vwloff WLOFF 0 0
vsweep VSWEEP 0 0
vline LINE 0 {{0.7*vdd}}
{rows}
.control
set num_threads=1
dc vsweep 0 1.2 0.005
let leak = -i(vline)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt leak
rusage time
.endc
.end
"""
    cal.run_deck(deck, folder, name)
    columns, first = read_table(Path(folder) / f"{name}.txt", ["leak"])
    return columns[first], columns["leak"]


def gate_for(gates, leaks, target):
    for i in range(1, len(gates)):
        if leaks[i - 1] < target <= leaks[i]:
            share = (target - leaks[i - 1]) / (leaks[i] - leaks[i - 1])
            return gates[i - 1] + share * (gates[i] - gates[i - 1])
    raise cal.CalError(f"no gate voltage in 0 to 1.2 V gives {target * 1e9:.1f} nA")


def predicted_code(leak, resolution, lsb):
    """The lowest code whose I_ref the hold test accepts, plus one, saturated."""
    for code in range(16):
        if code * lsb >= leak - resolution:
            return min(code + 1, 15)
    return 15


def replica_rows():
    rows = ["xerased LINE WLOFF VCG 0 fgcell"]
    rows += [f"xprog{i} LINE WLON VSWEEP 0 fgcell" for i in range(24)]
    return "\n".join(rows)


def column_rows():
    rows = ["xselected LINE WLON VSWEEP 0 fgcell"]
    rows += [f"xoff{i} LINE WLOFF VCG 0 fgcell" for i in range(15)]
    return "\n".join(rows)


def known_answer_deck(header, netlist, vcgp, vcgd, forced_zero):
    """Calibration with leaking cells, then a read of a '1' on a data slice at 125 kHz.
    The cycle after the read runs at 1 MHz, so that its DOUT is taken 0.5 us after
    the rise that ends it, not 4 us."""
    rises = [n * 1e-6 for n in range(1, FAST_RISES + 1)]
    rises += [FAST_RISES * 1e-6 + m * SLOW_PERIOD for m in range(1, 4)]
    clock = ["0 0"]
    for i, t in enumerate(rises):
        half = (rises[i + 1] - t) / 2 if i + 1 < len(rises) else 0.5e-6
        clock += [f"{t} 0", f"{t + 1e-9} {{vdd}}", f"{t + half} {{vdd}}", f"{t + half + 1e-9} 0"]
    request, read, result = rises[FAST_RISES], rises[FAST_RISES + 1], rises[FAST_RISES + 2]
    capture = result + 0.5e-6
    tb = ("rtbd0 VDD TBD0 1\nrtbd1 VDD TBD1 1\nrtbd2 VDD TBD2 1\nrtbd3 VDD TBD3 1" if forced_zero
          else "rtbd0 TB0 TBD0 1\nrtbd1 TB1 TBD1 1\nrtbd2 TB2 TBD2 1\nrtbd3 TB3 TBD3 1")
    offs = "\n".join(f"xoff{i} BLD WLOFF VCG 0 fgcell" for i in range(15))
    return f"""known-answer calibration and a held '1'
.include {header}
.include {netlist}
.include {ROOT}/benches/fgcell.spice
{cal.controller()}
vsupply VDD 0 {{vdd}}
vcg VCG 0 1.2
vcgp VCGP 0 {vcgp:.4f}
vcgd VCGD 0 {vcgd:.4f}
iref IREF 0 20n
vclk clks 0 pwl({' '.join(clock)})
rclk clks CLK 100
vrstn rstns 0 pwl(0 0 2.5u 0 2.501u {{vdd}})
rrstn rstns RST_N 1k
{cal.MODES_AT_REST}
vrd rds 0 pwl(0 0 {rises[FAST_RISES - 1] + 5e-9} 0 {rises[FAST_RISES - 1] + 6e-9} {{vdd}} {request + 5e-9} {{vdd}} {request + 6e-9} 0)
rrd rds RD 1k
vwl wls 0 pwl(0 0 {read + 6e-9} 0 {read + 7e-9} {{vdd}} {result + 5e-9} {{vdd}} {result + 6e-9} 0)
rwl wls WLD 200
vwloff WLOFF 0 0
vq Q1 0 0
rq2 Q1 Q2 1
rq3 Q1 Q3 1
rq4 Q1 Q4 1
rq5 Q1 Q5 1
rq6 Q1 Q6 1
rq7 Q1 Q7 1

{cal.REPLICA_CHANNEL}{cal.reset_state("xtiming", netlist)}
* one data slice whose selected cell leaks
xsad BLD RPD INITD END IREF TBD0 TBD1 TBD2 TBD3 Q0 VDD 0 vicra_sa
{tb}
xselected BLD WLD VCGD 0 fgcell
{offs}
cwire BLD 0 10f

.save v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(dout0) v(bld) v(blr)
.tran 50n {capture + 0.2e-6}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata known.txt v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(dout0) v(blr)
rusage time
.endc
.end
""", capture


def known_answer(folder):
    header = typical_header(folder)
    netlist = leaf_netlist(folder)
    gates, leaks = sweep_gate(folder, header, replica_rows(), "replica_sweep")
    vcgp = gate_for(gates, leaks, TARGET_REPLICA_LEAK)
    replica_leak = value_at(gates, leaks, vcgp)
    gates, leaks = sweep_gate(folder, header, column_rows(), "column_sweep")
    vcgd = gate_for(gates, leaks, replica_leak / 1.5)

    # resolution, lsb and trip at this corner from the cal bench's own decks, run
    # beside the two reads of the leaking '1', which do not depend on them
    def prediction():
        cal.run_deck(cal.calibration_deck(header, netlist), folder, "calibration")
        base = cal.calibration_result(Path(folder) / "calibration.txt")
        log = cal.run_deck(cal.dc_deck(header, netlist, 1), folder, "dc")
        return cal.figures(base, cal.read_dc(log), cal.sense_trip(Path(folder) / "trip.txt"))

    def read_one(forced):
        sub = Path(folder) / ("forced" if forced else "calibrated")
        sub.mkdir()
        deck, capture = known_answer_deck(header, netlist, vcgp, vcgd, forced)
        cal.run_deck(deck, sub, "known")
        columns, first = read_table(sub / "known.txt", ["v(vdd)", "v(cal_done)", "v(dout0)",
                                                        "v(trim0)", "v(trim1)", "v(trim2)",
                                                        "v(trim3)", "v(cal_fail)"])
        time = columns[first]
        half = max(columns["v(vdd)"]) / 2
        code = sum(1 << i for i in range(4) if columns[f"v(trim{i})"][-1] > half)
        bit = int(value_at(time, columns["v(dout0)"], capture + 100e-9) > half)
        return (code, bit, columns["v(cal_fail)"][-1] > half, columns["v(cal_done)"][-1] > half)

    with ThreadPoolExecutor(max_workers=3) as pool:
        predicted = pool.submit(prediction)
        reads = {name: pool.submit(read_one, forced)
                 for name, forced in (("calibrated", False), ("forced", True))}
        figures = predicted.result()
        outcome = {name: future.result() for name, future in reads.items()}
    expected = predicted_code(replica_leak * 1e9, figures["resolution_na"], figures["lsb_na"])

    code, bit, failed, done = outcome["calibrated"]
    _, forced_bit, _, _ = outcome["forced"]
    lines = [f"replica leakage {replica_leak * 1e9:.1f} nA at VCGP {vcgp:.3f} V, data column "
             f"{replica_leak / 1.5 * 1e9:.1f} nA at {vcgd:.3f} V",
             f"resolution {figures['resolution_na']:.1f} nA, lsb {figures['lsb_na']:.1f} nA, "
             f"predicted code {expected}, code at the end {code}, cal_done {int(done)}, "
             f"cal_fail {int(failed)}",
             f"data '1' at 125 kHz read as {bit}, with its trim forced to 0 read as {forced_bit}"]
    ok = done and abs(code - expected) <= 1 and not failed and bit == 1 and forced_bit == 0
    return ok, lines


def no_pass_deck(header, netlist):
    """Calibration that cannot pass on the replica channel, then a read of A5's two
    low bits by two data slices; the other six bits are tied low."""
    request = 152e-6
    columns = []
    for bit in (0, 1):
        programmed = (0xA5 >> bit) & 1
        columns.append(f"xsad{bit} BLD{bit} RPD INITD END IREF TB0 TB1 TB2 TB3 Q{bit} VDD 0 vicra_sa")
        columns.append(f"xsel{bit} BLD{bit} WLD {'VCGP' if programmed else 'VCG'} 0 fgcell")
        columns += [f"xoff{bit}_{i} BLD{bit} WLOFF VCG 0 fgcell" for i in range(15)]
        columns.append(f"cwire{bit} BLD{bit} 0 10f")
    return f"""calibration with no pass, then a read of the A5 row
.include {header}
.include {netlist}
.include {ROOT}/benches/fgcell.spice
{cal.controller()}
vsupply VDD 0 {{vdd}}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n
vclk clks 0 pulse(0 {{vdd}} 1u 1n 1n 499n 1u)
rclk clks CLK 100
vrstn rstns 0 pwl(0 0 2.5u 0 2.501u {{vdd}})
rrstn rstns RST_N 1k
{cal.MODES_AT_REST}
vrd rds 0 pwl(0 0 {request - 0.995e-6} 0 {request - 0.994e-6} {{vdd}} {request + 5e-9} {{vdd}} {request + 6e-9} 0)
rrd rds RD 1k
vwl wls 0 pwl(0 0 {request + 1.006e-6} 0 {request + 1.007e-6} {{vdd}} {request + 2.005e-6} {{vdd}} {request + 2.006e-6} 0)
rwl wls WLD 200
vwloff WLOFF 0 0
vq Q2 0 0
rq3 Q2 Q3 1
rq4 Q2 Q4 1
rq5 Q2 Q5 1
rq6 Q2 Q6 1
rq7 Q2 Q7 1

{cal.REPLICA_CHANNEL}{cal.reset_state("xtiming", netlist)}
* two data slices on their columns, selected cell as in row A5
{chr(10).join(columns)}

.save v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(dout0) v(dout1)
.tran 50n {request + 2.7e-6}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata nopass.txt v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(dout0) v(dout1)
rusage time
.endc
.end
""", request + 2.5e-6


def no_pass(folder):
    header = typical_header(folder)
    text = (ROOT / "cells" / "vicra_replica.spice").read_text()
    patched, count = re.subn(r"(?m)^XE .*$", "", text)
    if count != 1:
        raise cal.CalError("the erased replica cell was not found in the replica column")
    replica = ("* test copy of the replica column with its erased cell removed, a deliberate\n"
               "* defect: no code can pass the '0' test\n" + patched)
    netlist = leaf_netlist(folder, replica)
    deck, capture = no_pass_deck(header, netlist)
    cal.run_deck(deck, folder, "nopass")
    names = ["v(vdd)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_fail)"]
    names += [f"v(trim{i})" for i in range(4)] + ["v(dout0)", "v(dout1)"]
    columns, first = read_table(Path(folder) / "nopass.txt", names)
    time = columns[first]
    half = max(columns["v(vdd)"]) / 2
    release = first_crossing(time, columns["v(rst_n)"], half, True)
    done = first_crossing(time, columns["v(cal_done)"], half, True)
    if release is None or done is None:
        return False, ["cal_done never rises"]
    rises = crossings(time, columns["v(clk)"], half, True)
    cycles = len([t for t in rises if release < t < done])
    failed = value_at(time, columns["v(cal_fail)"], done + 100e-9) > half
    code = sum(1 << i for i in range(4) if columns[f"v(trim{i})"][-1] > half)
    bits = [int(value_at(time, columns[f"v(dout{b})"], capture + 100e-9) > half) for b in (0, 1)]
    lines = [f"cal_done after {cycles} cycles, cal_fail {int(failed)}, code {code}, "
             f"read bits 1 and 0 of the A5 row as {bits[1]}{bits[0]}"]
    return failed and cycles <= 148 and code == 15 and bits == [1, 0], lines


CASES = {"known_answer": known_answer, "no_pass": no_pass}


def listed_misses(prefix="cases:"):
    path = ROOT / "signoff" / "pending"
    keys = set()
    if path.exists():
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith(prefix):
                keys.add(fields[0][len(prefix):])
    return keys


def run_case(item, keep=None):
    name, function = item
    if keep:
        folder = Path(keep).resolve() / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    else:
        folder = tempfile.mkdtemp(prefix=f"vicra_{name}_")
    try:
        ok, lines = function(folder)
    except (cal.CalError, WaveError) as error:
        ok, lines = False, [f"could not run: {error}"]
    if ok and not keep:
        shutil.rmtree(folder)
    return name, ok, lines, folder


def main(names, keep=None):
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"cases: no case named {', '.join(unknown)}")
        return 2
    chosen = {name: CASES[name] for name in (names or CASES)}
    listed = listed_misses()
    passed = failed = 0
    broken = False
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: run_case(item, keep), chosen.items()))
    for name, ok, lines, folder in results:
        for line in lines:
            print(f"{name}: {line}")
        if ok:
            passed += 1
            print(f"{name}: pass")
            if name in listed:
                print(f"{name}: passes but is listed as a miss in signoff/pending")
                broken = True
        else:
            failed += 1
            state = "listed miss" if name in listed else "FAIL"
            print(f"{name}: {state} (runs in {folder})")
            broken = broken or name not in listed
    cal.report_times()
    print(f"cases: {passed} passed, {failed} failed")
    return 1 if broken else 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    # --keep DIR leaves each case's run folder in DIR/NAME, for the datasheet's plots
    keep = None
    if "--keep" in arguments:
        at = arguments.index("--keep")
        if at + 1 >= len(arguments):
            print("cases: --keep needs a folder")
            sys.exit(2)
        keep = arguments[at + 1]
        del arguments[at:at + 2]
    sys.exit(main(arguments, keep))
