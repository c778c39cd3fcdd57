#!/usr/bin/env python3
"""Read contract at the typical corner: one slice at trim 0 with a bench sink on
its bit line, read through the controller's DOUT, on the transistors with the
co-simulated controller and on the real-number model with the same RTL, the
model fed the slice's own figures. The latch decides as EN falls after the rise
that ends the read, and DOUT takes the decision at the next fall, so a sink that
takes the line through the trip late in the low half, or shortly before that
rise, reads '0', and a smaller one reads '1'.

A case that fails and is listed in signoff/pending under contract:NAME is
printed as a listed miss and does not fail the run."""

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
import gen_stim  # noqa: E402
import run_cases  # noqa: E402
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

EDGE = 1e-9
PERIOD = 1e-6
# The controller calibrates at 10 MHz, which no slice sees, and qr passes code 0
# at its first test, so the reads start at 2 us.
CAL_PERIOD = 100e-9
CAL_RISES = 19
RESET_RELEASE = 0.25e-6
QR_PULSE = (1.35e-6, 1.45e-6)
# rd is taken at 1.9, 2 and 3 us: a read that sets the slice's state, the read
# under test and a read whose EN rises at the fall where DOUT takes the one under test
FIRST_RISE = 2e-6 + EDGE / 2
READ_RISE = FIRST_RISE + PERIOD
END_RISE = READ_RISE + PERIOD
CAPTURE_FALL = END_RISE + PERIOD / 2
REQUEST = (FIRST_RISE - 2 * CAL_PERIOD + 5e-9, READ_RISE + 5e-9)
DOUT_SAMPLE = CAPTURE_FALL + 100e-9
STOP = DOUT_SAMPLE + 50e-9
MODEL_SOURCES = ["rtl/vicra_ctrl.sv", "model/vicra_macro.sv", "tests/cases/contract_tb.sv"]
DECK = ROOT / "tests" / "cases" / "contract_read.sp"
# the controller's outputs that the deck holds itself
HELD_CONTROLS = ("rtrim", "rwlp", "rwle", "rstbr", "rholdr", "ractr", "rpdm")

# (case, crossing after the CLK fall as a share of the low half, expected bit);
# the '1' case takes half the first '0' case's sink, so its line would cross
# only well after the decision, and the late '0' is aimed 50 ns before the rise
# that ends the read
CASES = [("zero", 0.75, 0), ("one", None, 1), ("late_zero", 0.9, 0)]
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


def edges():
    """(time of the edge's start, signal, level) of the clock, reset, qr and rd."""
    out = []
    for k in range(1, CAL_RISES + 1):
        out += [(k * CAL_PERIOD, "clk", 1), (k * CAL_PERIOD + CAL_PERIOD / 2, "clk", 0)]
    for rise in (FIRST_RISE, READ_RISE, END_RISE):
        start = rise - EDGE / 2
        out += [(start, "clk", 1), (start + PERIOD / 2, "clk", 0)]
    out += [(RESET_RELEASE, "rst_n", 1), (QR_PULSE[0], "qr", 1), (QR_PULSE[1], "qr", 0),
            (REQUEST[0], "rd", 1), (REQUEST[1], "rd", 0)]
    return sorted(out)


def stimulus(folder):
    sources = {"clk": ("vclk clks 0", "rclk clks CLK 100"), "rst_n": ("vrstn rstns 0", "rrstn rstns RST_N 1k"),
               "rd": ("vrd rds 0", "rrd rds RD 1k"), "qr": ("vqr qrs 0", "rqr qrs QR 1k")}
    lines = []
    for name, (source, resistor) in sources.items():
        points = [("0", 0)]
        for when, signal, level in edges():
            if signal == name:
                points += [(f"{when * 1e9:.3f}n", 1 - level), (f"{(when + EDGE) * 1e9:.3f}n", level)]
        lines += [source, gen_stim.pwl(points), resistor]
    lines.append(cal.MODES_AT_REST)
    lines.append(f".param tstop={STOP * 1e9:.3f}n")
    (Path(folder) / "stimulus.spice").write_text("\n".join(lines) + "\n")


def controller(folder):
    text = "\n".join(line for line in cal.controller().splitlines()
                     if not line.lower().startswith(HELD_CONTROLS))
    (Path(folder) / "controller.spice").write_text(text + "\n")


def run_read(folder, sink):
    folder.mkdir(parents=True, exist_ok=True)
    header(folder, sink)
    stimulus(folder)
    controller(folder)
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

    names = ["v(vdd)", "v(clk)", "v(bl)", "v(q0)", "v(end)", "v(rpd)", "v(initd)", "v(cal_done)", "v(dout0)"]
    columns, time_name = read_table(folder / "read.txt", names)
    time = columns[time_name]
    half = max(columns["v(vdd)"]) / 2
    rises = crossings(time, columns["v(clk)"], half, True)
    if len(rises) != CAL_RISES + 3:
        raise ContractError(f"{folder.name}: {len(rises)} clock rises, expected {CAL_RISES + 3}")
    if value_at(time, columns["v(cal_done)"], REQUEST[0]) < half:
        raise ContractError(f"{folder.name}: calibration is not done when the reads are requested")
    read_rise, end_rise = rises[-2], rises[-1]
    strobe = first_crossing(time, columns["v(clk)"], half, False, read_rise, end_rise)
    capture = first_crossing(time, columns["v(clk)"], half, False, end_rise)
    rp = first_crossing(time, columns["v(rpd)"], half, True, read_rise, read_rise + PERIOD / 2)
    en_rise = None if strobe is None else first_crossing(time, columns["v(end)"], half, True, strobe, end_rise)
    en_fall = first_crossing(time, columns["v(end)"], half, False, end_rise - 50e-9)
    init = first_crossing(time, columns["v(initd)"], half, True, end_rise)
    if None in (strobe, capture, rp, en_rise, en_fall, init):
        raise ContractError(f"{folder.name}: the clock, RP, EN or INIT misses an edge of the read")
    return {"t_rp": rp - read_rise, "t_en_rise": en_rise - strobe, "t_en_fall": en_fall - end_rise,
            "t_init": init - end_rise, "en_fall": en_fall, "seconds": seconds,
            "latch": int(value_at(time, columns["v(q0)"], capture - 2e-9) > half),
            "bit": int(value_at(time, columns["v(dout0)"], capture + DOUT_SAMPLE - CAPTURE_FALL) > half),
            "time": time, "bl": columns["v(bl)"]}


def run_model(folder, figures, i_leak, read):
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
                  "c_p": 0.0, "c_init": 0.0, "c_q_rise": 0.0, "c_q_fall": 0.0,
                  "i_lsb": 20e-9, "i_static": 0.0, "i_leak": i_leak,
                  "i_leak_r": 0.0, "i_cell": 10e-6, "i_cell_r": 10e-6, "v_trip": figures["v_trip"],
                  "t_rp": read["t_rp"] * 1e9, "t_init": read["t_init"] * 1e9,
                  "t_en_rise": read["t_en_rise"] * 1e9, "t_en_fall": read["t_en_fall"] * 1e9}
    plusargs = [f"+{name}={value:.9e}" for name, value in parameters.items()]
    plusargs.append(f"+rest_table=0:0:0,{vdd}:0:0")

    # edges at the middle of the deck's 1 ns ramps
    events = [(when + EDGE / 2, signal, str(level)) for when, signal, level in edges()]
    events += [(READ_RISE, "start", "-"), (DOUT_SAMPLE, "sample", "dout"), (STOP, "stop", "-")]
    (folder / "contract_events.txt").write_text(
        "".join(f"{when * 1e9:.3f} {kind} {value}\n" for when, kind, value in sorted(events)))
    result = subprocess.run(["vvp", "-n", str(image), "+events=contract_events.txt"] + plusargs,
                            cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "contract":
            values[fields[1]] = fields[2:]
    if result.returncode != 0 or set(values) != {"dout", "fall"} or values["dout"] != [values["dout"][0], "1", "0"] \
            or values["dout"][0] not in ("0", "1"):
        raise ContractError(f"{folder.name}: the model run gave no DOUT after a passed calibration, see model.log")
    fall = float(values["fall"][0])
    return {"bit": int(values["dout"][0]), "crossing": fall * 1e-9 if fall >= 0 else None}


def crossing_text(seconds):
    return "never" if seconds is None else f"{(END_RISE - seconds) * 1e9:.1f} ns"


def main():
    folder = Path(os.environ.get("CONTRACT_DIR") or ROOT / "build" / "contract")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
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
        sinks = {name: sink_for(figures, t_rp, share) for name, share, _ in CASES if share is not None}
        sinks["one"] = ONE_SINK_SHARE * sinks["zero"]

        with ThreadPoolExecutor(2) as pool:
            reads = {name: pool.submit(run_read, folder / name, sinks[name]) for name, _, _ in CASES}
            reads = {name: future.result() for name, future in reads.items()}
    except (ContractError, cal.CalError, WaveError, OSError) as error:
        print(f"contract: {error}", file=sys.stderr)
        print(f"0 passed, {len(CASES)} failed")
        return 1

    print(f"RP rises {t_rp * 1e9:.1f} ns after the CLK rise, EN {probe['t_en_rise'] * 1e9:.2f} ns after "
          f"the strobed fall and falls {probe['t_en_fall'] * 1e9:.2f} ns after the rise that ends the read "
          f"(ngspice {probe['seconds']:.1f} s)")
    listed = run_cases.listed_misses("contract:")
    passed = failed = 0
    broken = False
    for name, _, expected in CASES:
        read = reads[name]
        try:
            model = run_model(folder / name, figures, sinks[name] + figures["i_leak"], read)
        except (ContractError, OSError, subprocess.SubprocessError) as error:
            print(f"{name}: {error}")
            model = None
        crossing = first_crossing(read["time"], read["bl"], figures["v_trip"], False,
                                  READ_RISE + read["t_rp"], read["en_fall"])
        ok = model is not None and read["bit"] == expected and model["bit"] == expected
        if model is not None:
            print(f"{name}: sink {sinks[name] * 1e9:.1f} nA, DOUT reads {read['bit']} on the transistors "
                  f"(latch {read['latch']} before the capture) and {model['bit']} on the model, expected "
                  f"{expected}; trip crossed {crossing_text(crossing)} (transistors) and "
                  f"{crossing_text(model['crossing'])} (model) before the rise that ends the read; "
                  f"ngspice {read['seconds']:.1f} s")
        if ok:
            passed += 1
            print(f"{name}: pass")
            if name in listed:
                print(f"{name}: passes but is listed as a miss in signoff/pending")
                broken = True
        else:
            failed += 1
            print(f"{name}: {'listed miss' if name in listed else 'FAIL'}")
            broken = broken or name not in listed
    print(f"{passed} passed, {failed} failed")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
