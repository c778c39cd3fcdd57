#!/usr/bin/env python3
"""Read contract at the typical corner: one slice at trim 0 with a bench sink on
its bit line, read by the transistors and by the real-number model fed the
slice's own figures. The latch decides as EN falls after the rise that ends
the read, so a sink that takes the line through the trip late in the low half
reads '0', and a smaller one reads '1'."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import cal  # noqa: E402
import run_cases  # noqa: E402
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

PERIOD = 1e-6
FIRST_RISE = 1e-6 + 0.5e-9
READ_RISE = FIRST_RISE + PERIOD
END_RISE = READ_RISE + PERIOD
LATCH_SAMPLE = END_RISE + 300e-9
MODEL_SOURCES = ["model/vicra_macro.sv", "tests/cases/contract_tb.sv"]
DECK = ROOT / "tests" / "cases" / "contract_read.sp"

# (case, crossing after the CLK fall as a share of the low half, expected bit);
# the '1' case takes half the '0' case's sink, so its line would cross only
# well after the decision
CASES = [("zero", 0.75, 0), ("one", None, 1)]
ONE_SINK_SHARE = 0.5


class ContractError(Exception):
    pass


def header(folder, sink=None):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ContractError("PDK_ROOT is not set")
    library = Path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ContractError(f"no kit library at {library}")
    lines = [f".lib {library} tt", ".option klu", ".temp 27", ".param vdd=1.8"]
    if sink is not None:
        lines.append(f".param sink={sink:.6e}")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def slice_figures(folder):
    """C_R and C_S of the slice, its V_start on a data column, the sensing
    inverter's trip and the column's leakage, from the cal bench's own deck."""
    head = header(folder)
    netlist = run_cases.leaf_netlist(folder)
    log = cal.run_deck(cal.dc_deck(head, netlist, 1), folder, "slice")
    dc = cal.read_dc(log)
    vdd = 1.8
    c_r = dc["qslice"] / vdd
    v_start = dc["vstartd"]
    if not (c_r > 0 and 0 < v_start < vdd):
        raise ContractError(f"slice deck: C_R {c_r} F, V_start {v_start} V")
    return {"vdd": vdd, "c_r": c_r, "c_s": c_r * (vdd - v_start) / v_start, "v_start": v_start,
            "v_trip": cal.sense_trip(Path(folder) / "trip.txt"), "i_leak": dc["ileak"]}


def sink_for(figures, t_rp, share):
    """Sink that takes the line from V_start to the trip at the given share of
    the low half after the CLK fall."""
    crossing = PERIOD / 2 + share * PERIOD / 2
    drop = figures["v_start"] - figures["v_trip"]
    return (figures["c_r"] + figures["c_s"]) * drop / (crossing - t_rp) - figures["i_leak"]


def run_read(folder, sink):
    folder.mkdir(parents=True, exist_ok=True)
    header(folder, sink)
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(ROOT / "benches" / "fgcell.spice", folder / "fgcell.spice")
    run_cases.leaf_netlist(folder)
    log = folder / "read.log"
    with open(log, "w") as handle:
        result = subprocess.run([cal.NGSPICE, "-b", DECK.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    seconds = cal.analysis_time(text)
    if result.returncode != 0 or seconds is None or "error" in text.lower().replace("reltol", ""):
        raise ContractError(f"{folder.name}: ngspice failed (exit {result.returncode}), see {log}")

    columns, time_name = read_table(folder / "read.txt",
                                    ["v(vdd)", "v(clk)", "v(bl)", "v(q)", "v(end)", "v(rpd)"])
    time = columns[time_name]
    half = max(columns["v(vdd)"]) / 2
    rises = crossings(time, columns["v(clk)"], half, True)
    if len(rises) != 3:
        raise ContractError(f"{folder.name}: {len(rises)} clock rises, expected 3")
    rp = first_crossing(time, columns["v(rpd)"], half, True, rises[1], rises[1] + PERIOD / 2)
    en_fall = first_crossing(time, columns["v(end)"], half, False, rises[2] - 50e-9)
    if rp is None or en_fall is None:
        raise ContractError(f"{folder.name}: RP does not rise or EN does not fall in the read")
    return {"t_rp": rp - rises[1], "en_fall": en_fall, "seconds": seconds,
            "bit": int(value_at(time, columns["v(q)"], LATCH_SAMPLE) > half),
            "time": time, "bl": columns["v(bl)"]}


def run_model(folder, figures, i_leak, t_rp):
    image = folder / "contract_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)]
                              + [str(ROOT / source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    said = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode != 0 or said:
        raise ContractError("iverilog: " + said.replace("\n", " | "))
    vdd = figures["vdd"]
    # the replica's, the supply's and the erased cells' figures play no part in a data '1'
    parameters = {"vdd": vdd, "c_r": figures["c_r"], "c_s": figures["c_s"], "c_sr": figures["c_s"],
                  "c_r_r": figures["c_r"],
                  "c_p": 0.0, "c_init": 0.0, "i_lsb": 20e-9, "i_static": 0.0, "i_leak": i_leak,
                  "i_leak_r": 0.0, "i_cell": 10e-6, "i_cell_r": 10e-6, "v_trip": figures["v_trip"],
                  "t_rp": t_rp * 1e9}
    plusargs = [f"+{name}={value:.9e}" for name, value in parameters.items()]
    plusargs.append(f"+rest_table=0:0:0,{vdd}:0:0")
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder,
                            capture_output=True, text=True, timeout=60)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "contract":
            values[fields[1]] = fields[2]
    if result.returncode != 0 or set(values) != {"bit", "fall"} or values["bit"] not in ("0", "1"):
        raise ContractError(f"{folder.name}: the model run gave no bit, see model.log")
    fall = float(values["fall"])
    return {"bit": int(values["bit"]), "crossing": fall * 1e-9 if fall >= 0 else None}


def crossing_text(seconds):
    return "none" if seconds is None else f"{seconds * 1e9:.1f} ns"


def main():
    folder = Path(os.environ.get("CONTRACT_DIR") or ROOT / "build" / "contract")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    passed = failed = 0
    try:
        # the slice's figures, and RP's delay from a read with no sink, side by side
        with ThreadPoolExecutor(2) as pool:
            measured = pool.submit(slice_figures, folder)
            probed = pool.submit(run_read, folder / "probe", 0.0)
            figures, probe = measured.result(), probed.result()
        print(f"slice: C_R {figures['c_r'] * 1e15:.1f} fF, C_S {figures['c_s'] * 1e15:.1f} fF, "
              f"V_start {figures['v_start']:.3f} V, trip {figures['v_trip']:.3f} V, "
              f"column leakage {figures['i_leak'] * 1e12:.1f} pA (ngspice {cal.RUN_TIMES[-1][1]:.1f} s)")

        t_rp = probe["t_rp"]
        zero = sink_for(figures, t_rp, CASES[0][1])
        sinks = {"zero": zero, "one": ONE_SINK_SHARE * zero}

        with ThreadPoolExecutor(2) as pool:
            reads = {name: pool.submit(run_read, folder / name, sinks[name]) for name, _, _ in CASES}
            reads = {name: future.result() for name, future in reads.items()}
    except (ContractError, cal.CalError, WaveError, OSError) as error:
        print(f"contract: {error}", file=sys.stderr)
        print(f"0 passed, {len(CASES)} failed")
        return 1

    print(f"RP rises {t_rp * 1e9:.1f} ns after the CLK rise (ngspice {probe['seconds']:.1f} s)")
    for name, _, expected in CASES:
        read = reads[name]
        try:
            model = run_model(folder / name, figures, sinks[name] + figures["i_leak"], read["t_rp"])
        except (ContractError, OSError, subprocess.SubprocessError) as error:
            print(f"{name}: {error}")
            failed += 1
            continue
        crossing = first_crossing(read["time"], read["bl"], figures["v_trip"], False,
                                  READ_RISE + read["t_rp"], read["en_fall"])
        since_rise = None if crossing is None else crossing - READ_RISE
        model_since = None if model["crossing"] is None else model["crossing"] - READ_RISE
        ok = read["bit"] == expected and model["bit"] == expected
        print(f"{name}: sink {sinks[name] * 1e9:.1f} nA, transistors read {read['bit']}, "
              f"model reads {model['bit']}, expected {expected}; trip crossed "
              f"{crossing_text(since_rise)} (transistors) and {crossing_text(model_since)} (model) "
              f"after the rise that starts the read, EN falls {(read['en_fall'] - END_RISE) * 1e9:.1f} ns "
              f"after the rise that ends it; ngspice {read['seconds']:.1f} s: {'pass' if ok else 'FAIL'}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
