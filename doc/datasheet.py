#!/usr/bin/env python3
"""Datasheet of vicra: doc/datasheet.md and its plots, from one sign-off run of
each configuration, the supply and period sweeps and the known-answer case."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import schedule  # noqa: E402
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

GENERATOR = "doc/datasheet.py"
BITS = 8
NEW_BENCHES = ("model", "logic", "flow")
LOGS = ("run.log", "post.log", "command.log")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
SIZE = (6, 3.5)
DPI = 100
PNG_LIMIT = 80_000
NOT_IN_RUN = "not in this run"
NOT_RUN = "not run"
NO_LIMIT = "none"
SWEEP_COLUMNS = ["sweep", "vdd", "period_us", "pattern", "transistor_ua", "model_ua",
                 "equation_ua", "read_errors_1mhz", "read_errors_125khz", "status"]
PLOTS = {
    "period": "datasheet_current_period.png",
    "vdd": "datasheet_current_vdd.png",
    "read": "datasheet_read.png",
    "margin": "datasheet_margin.png",
    "calibration": "datasheet_calibration.png",
}
README = ROOT / "README.md"
LAYOUT_PICTURE = ROOT / "doc" / "vicra_sa_layout.png"
MARK_WORDS = {
    "extracted": "the drawn slice alone, from its extraction",
    "extracted slices": "nine slices from the extraction of the drawn slice, other blocks "
                        "from their schematics",
    "schematic": "block schematics and the bench's cell model, without the drawn slice",
    "model": "the real-number model (model/vicra_macro.sv) with the controller's RTL",
    "routed": "the controller's routed netlist, timed by the stock flow",
    "equation": "I_ref + VDD·C_R/T, with I_ref and C_R from the model bench's block runs",
}


class DatasheetError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


class Run:
    """One configuration's sign-off run folder, with the limits it was judged by."""

    def __init__(self, signoff, config, allow_missing):
        self.config = config
        self.folder = Path(signoff) / config
        self.allow_missing = allow_missing
        setup = load_toml(ROOT / "signoff" / f"{config}.toml")
        limits = load_toml(ROOT / setup["include"])
        self.corner_setup = {corner["name"]: corner for corner in limits["corner"]}
        self.corners = list(self.corner_setup)
        self.spec = {row["name"]: row for row in limits.get("spec", [])}
        self.cell_names = set(setup.get("library", {}).get("cells", []))
        self.cell_names |= {cell["name"] for cell in setup.get("cell", [])}
        report = self.folder / "report.json"
        if not report.is_file():
            raise DatasheetError(f"no sign-off run of signoff/{config}.toml in {self.folder}: "
                                 "report.json is missing")
        self.report = json.loads(report.read_text())
        self.values = self.read_values()
        self.logs = {}
        self.absent = set()

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        values = {}
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: row {entry['row']} at {entry['where']} "
                                         f"has no number ({entry['value']!r})")
                values.setdefault(entry["row"], {})[entry["where"]] = (value, entry["netlist"])
        return values

    @property
    def verdict(self):
        return self.report["verdict"]

    def missing(self, bench, text):
        if self.allow_missing and bench in NEW_BENCHES:
            if bench not in self.absent:
                self.absent.add(bench)
                print(f"datasheet: {text}; every figure of bench {bench} is left out "
                      "(--allow-missing)", file=sys.stderr)
            return None
        raise DatasheetError(text)

    def bench_of(self, row):
        return self.spec[row]["figure"].split(".")[0]

    def row(self, row, where):
        entry = self.values.get(row, {}).get(where)
        if entry is None:
            return self.missing(self.bench_of(row), f"signoff/{self.config}.toml row {row} has "
                                f"no value at {where} in {self.folder}/spec/values.csv")
        return entry[0]

    def row_corners(self, row):
        return self.spec[row].get("corners", self.corners)

    def samples(self, row):
        """Values of a mismatch row, by sample number."""
        found = {}
        for where, (value, _) in self.values.get(row, {}).items():
            match = re.fullmatch(r"(\S+) sample (\d+)", where)
            if match:
                found[int(match[2])] = value
        expected = self.spec[row].get("samples")
        if not found or (expected and len(found) != expected):
            raise DatasheetError(f"signoff/{self.config}.toml row {row}: {len(found)} samples in "
                                 f"{self.folder}/spec/values.csv, the row asks for {expected}")
        return dict(sorted(found.items()))

    def bench_folder(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def only_corner(self, bench):
        """The run folder of a bench that runs once, or else its tt run or first sample."""
        base = self.folder / "spec" / bench
        if (base / "tt").is_dir():
            return "tt"
        found = sorted((path.name for path in base.glob("*") if path.is_dir()),
                       key=lambda name: [int(part) if part.isdigit() else part
                                         for part in re.split(r"(\d+)", name)])
        return found[0] if found else "tt"

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            found = {}
            for name in LOGS:
                path = self.bench_folder(bench, corner) / name
                if not path.is_file():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line.strip())
                    if not match:
                        continue
                    try:
                        found[match[1]] = float(match[2])
                    except ValueError:
                        pass
            self.logs[key] = found
        return self.logs[key]

    def figure(self, bench, corner, name):
        value = self.figures(bench, corner).get(name)
        if value is None:
            folder = self.bench_folder(bench, corner)
            where = (f"{folder} does not exist" if not folder.is_dir()
                     else f"no line '{name} = ...' in {folder}/{{{','.join(LOGS)}}}")
            return self.missing(bench, f"no figure {bench}.{name} at {corner}: {where}")
        if not math.isfinite(value):
            raise DatasheetError(f"figure {bench}.{name} at {corner} is {value}")
        return value

    def log_lines(self, bench, corner, name):
        path = self.bench_folder(bench, corner) / name
        return path.read_text(errors="replace").splitlines() if path.is_file() else None

    def cells(self, bench):
        """Extracted and schematic cells of a bench's run, from its cells file."""
        path = self.bench_folder(bench, self.only_corner(bench)) / "cells.spice"
        if not path.is_file():
            return None
        extracted, schematic = [], []
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\*\s+(\w+)\s*(,\s*extracted.*)?$", line)
            if match and match[1] in self.cell_names:
                (extracted if match[2] else schematic).append(match[1])
        return extracted, schematic

    def mark(self, row):
        """How the figures of a row were simulated, in the datasheet's words."""
        netlists = {netlist for _, netlist in self.values.get(row, {}).values()}
        bench = self.bench_of(row)
        if not netlists:
            return self.missing(bench, f"signoff/{self.config}.toml row {row} is not in "
                                f"{self.folder}/spec/values.csv")
        if len(netlists) > 1:
            raise DatasheetError(f"row {row} was simulated on different netlists: "
                                 f"{', '.join(sorted(netlists))}")
        word = netlists.pop()
        if word == "layout":
            return "extracted"
        if word == "schematic":
            return self.bench_mark(bench)
        if word == "configured":
            return {"logic": "model", "flow": "routed"}.get(bench, word)
        return word

    def bench_mark(self, bench):
        cells = self.cells(bench)
        if cells is None:
            folder = self.bench_folder(bench, self.only_corner(bench))
            raise DatasheetError(f"no cells file in {folder}, so the netlist of bench {bench} "
                                 "is unknown")
        return "extracted slices" if "vicra_sa" in cells[0] else "schematic"

    def open_items(self):
        items = []
        for check, body in self.report["checks"].items():
            for item in body.get("items", []):
                if item.get("status") == "fail":
                    items.append((f"{check}:{item['name']}", item.get("pending")
                                  or f"failed: {item.get('text', '')}"))
        return items


# formatting

def number(value, style=".3g"):
    if value is None:
        return NOT_IN_RUN
    if style == "int":
        return f"{round(value):d}"
    return format(value, style)


def limit_text(spec, scale=1.0):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min'] * scale:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max'] * scale:g}")
    return " and ".join(parts) if parts else NO_LIMIT


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row[0]!r} has {len(row)} cells, expected {len(header)}")
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return lines


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        print(f"datasheet: {path} is {size} bytes", file=sys.stderr)


# sweeps

def read_sweep(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the sweep data {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must name its generator after '#'")
    generator = lines[0].lstrip("#").strip()
    reader = csv.DictReader(lines[1:])
    absent = [name for name in SWEEP_COLUMNS if name not in (reader.fieldnames or [])]
    if absent:
        raise DatasheetError(f"{path}: no column {', '.join(absent)}")
    rows = []
    for line, entry in enumerate(reader, start=3):
        entry["line"] = line
        rows.append(entry)
    return generator, rows


def sweep_number(entry, column, path):
    text = (entry.get(column) or "").strip()
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{path} line {entry['line']}: {column} is {text!r}, "
                             "not a number") from None


def current_points(rows, path, sweep, key, fixed):
    """Currents of one sweep as {pattern: [(x, transistor, model, equation)]}."""
    found = {}
    for entry in rows:
        if entry["sweep"] != sweep:
            continue
        if abs(sweep_number(entry, fixed[0], path) - fixed[1]) > 1e-6:
            continue
        pattern = entry["pattern"].strip().lower()
        found.setdefault(pattern, []).append(
            (sweep_number(entry, key, path), sweep_number(entry, "transistor_ua", path),
             sweep_number(entry, "model_ua", path), sweep_number(entry, "equation_ua", path)))
    for pattern in ("00", "ff"):
        if len(found.get(pattern, [])) < 2:
            raise DatasheetError(f"{path}: fewer than two points of pattern {pattern} in the "
                                 f"{sweep} sweep at {fixed[0]} = {fixed[1]:g}")
    return {pattern: sorted(points) for pattern, points in found.items()}


def plot_currents(axis, points, xlabel):
    colours = {"00": "tab:blue", "ff": "tab:orange"}
    for pattern in ("00", "ff"):
        x = [p[0] for p in points[pattern]]
        axis.plot(x, [p[1] for p in points[pattern]], "o-", color=colours[pattern], ms=3,
                  label=f"transistors {pattern.upper()}")
        axis.plot(x, [p[2] for p in points[pattern]], "s--", color=colours[pattern], ms=3,
                  mfc="none", label=f"model {pattern.upper()}")
    x = [p[0] for p in points["00"]]
    axis.plot(x, [p[3] for p in points["00"]], "k:", label="I_ref + VDD C_R / T")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("current per bit (uA)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)


def plot_period(rows, path):
    points = current_points(rows, path, "period", "period_us", ("vdd", 1.8))
    figure, axis = plt.subplots(figsize=SIZE)
    plot_currents(axis, points, "read period (us)")
    periods = [p[0] for p in points["00"]]
    if max(periods) / min(periods) >= 4:
        axis.set_xscale("log")
        axis.xaxis.set_minor_locator(NullLocator())
        axis.set_xticks(periods)
        axis.set_xticklabels([f"{p:g}" for p in periods])
    axis.set_title("Current per bit at 1.8 V", fontsize=10)
    axis.legend(fontsize=7)
    return figure


def plot_vdd(rows, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, period in zip(axes, (1.0, 8.0)):
        points = current_points(rows, path, "vdd", "vdd", ("period_us", period))
        plot_currents(axis, points, "VDD (V)")
        axis.set_title(f"read period {period:g} us", fontsize=10)
    axes[0].legend(fontsize=6)
    return figure


def supply_sweep(rows, path):
    found = []
    for entry in rows:
        if entry["sweep"] != "byte":
            continue
        status = entry["status"].strip()
        if not status:
            raise DatasheetError(f"{path} line {entry['line']}: the byte sweep row has no status")
        found.append((sweep_number(entry, "vdd", path),
                      sweep_number(entry, "read_errors_1mhz", path),
                      sweep_number(entry, "read_errors_125khz", path), status))
    if not found:
        raise DatasheetError(f"{path}: no row of the byte's supply sweep (sweep = byte)")
    return sorted(found, reverse=True)


# waveforms

def table_names(path):
    try:
        with open(path) as handle:
            return [name.lower() for name in handle.readline().split()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def wave(path, needed):
    try:
        return read_table(path, needed)
    except WaveError as error:
        raise DatasheetError(str(error)) from None


def clock_rises(path, time, columns, half):
    rises = crossings(time, columns["v(clk)"], half, True)
    if len(rises) != len(schedule.rise_times()):
        raise DatasheetError(f"{path}: {len(rises)} clock rises, the read schedule has "
                             f"{len(schedule.rise_times())}")
    return rises


BYTE_COLUMNS = (["v(vdd)", "v(clk)", "v(xbyte.rpd)"] + [f"v(dout{b})" for b in range(BITS)]
                + [f"v(bl{b})" for b in range(BITS)])


def read_timing(path):
    """RP's rise after the read cycle's CLK rise, the strobe and DOUT's change after
    the next rise, over every read of one byte run."""
    columns, first = wave(path, BYTE_COLUMNS)
    time = columns[first]
    half = max(columns["v(vdd)"]) / 2
    rises = clock_rises(path, time, columns, half)
    rp, strobe, dout = [], [], []
    for index, _, rate in schedule.reads():
        start, end = rises[index + 1], rises[index + 2]
        rise = first_crossing(time, columns["v(xbyte.rpd)"], half, True, start, end)
        fall = first_crossing(time, columns["v(clk)"], half, False, start, end)
        if rise is None or fall is None:
            raise DatasheetError(f"{path}: no RP rise or CLK fall in the read cycle at "
                                 f"{start * 1e6:.3f} us")
        rp.append(rise - start)
        if rate == "1mhz":
            strobe.append(fall - start)
        for b in range(BITS):
            line = columns[f"v(dout{b})"]
            before = value_at(time, line, end - 1e-9) > half
            after = value_at(time, line, end + schedule.DOUT_SAMPLE_DELAY) > half
            if before != after:
                change = first_crossing(time, line, half, after, end - 1e-9,
                                        end + schedule.DOUT_SAMPLE_DELAY)
                dout.append(change - end)
    if not dout:
        raise DatasheetError(f"{path}: DOUT never changes after a read")
    return {"rp_min": min(rp), "rp_max": max(rp), "strobe": max(strobe), "dout": max(dout)}


def first_read(rate="1mhz", word=0xA5):
    row = {value: key for key, value in schedule.ROWS.items()}[word]
    for index, read_row, read_rate in schedule.reads():
        if read_row == row and read_rate == rate:
            return index
    raise DatasheetError(f"the read schedule has no {word:02X} read at {rate}")


def plot_read(path, allow_missing):
    word = 0xA5
    one = next(b for b in range(BITS) if (word >> b) & 1)
    zero = next(b for b in range(BITS) if not (word >> b) & 1)
    names = table_names(path)
    with_q = all(f"v(q{b})" in names for b in (one, zero))
    if not with_q and not allow_missing:
        raise DatasheetError(f"{path} has no v(q{one}) and v(q{zero}): it was written by a byte "
                             "deck older than the one that saves Q")
    needed = ["v(vdd)", "v(clk)", "v(xbyte.rpd)", f"v(bl{one})", f"v(bl{zero})"]
    if with_q:
        needed += [f"v(q{one})", f"v(q{zero})"]
    columns, first = wave(path, needed)
    time = columns[first]
    half = max(columns["v(vdd)"]) / 2
    rises = clock_rises(path, time, columns, half)
    index = first_read()
    start, end = rises[index + 1], rises[index + 2]
    rp = first_crossing(time, columns["v(xbyte.rpd)"], half, True, start, end)
    strobe = first_crossing(time, columns["v(clk)"], half, False, start, end)
    if rp is None or strobe is None:
        raise DatasheetError(f"{path}: no RP rise or CLK fall in the first A5 read")

    def trace(name, low, high):
        points = [(t, v) for t, v in zip(time, columns[name]) if low <= t <= high]
        return [(t - start) * 1e9 for t, _ in points], [v for _, v in points]

    figure, (near, whole) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1.4]})
    spans = ((near, rp - 5e-9, rp + 25e-9), (whole, start - 20e-9, end))
    for axis, low, high in spans:
        axis.plot(*trace("v(xbyte.rpd)", low, high), color="0.6", lw=1, label="RP")
        axis.plot(*trace(f"v(bl{one})", low, high), color="tab:blue", label=f"BL{one} ('1')")
        axis.plot(*trace(f"v(bl{zero})", low, high), color="tab:red", label=f"BL{zero} ('0')")
        axis.set_xlabel("time after the CLK rise (ns)")
        axis.grid(True, alpha=0.3)
    if with_q:
        whole.plot(*trace(f"v(q{one})", start - 20e-9, end), "--", color="tab:blue", label=f"Q{one}")
        whole.plot(*trace(f"v(q{zero})", start - 20e-9, end), "--", color="tab:red", label=f"Q{zero}")
    else:
        whole.text(0.5, 0.3, "Q is not in this byte table", transform=whole.transAxes,
                   ha="center", fontsize=8)
    whole.axvline((strobe - start) * 1e9, color="k", lw=0.8, ls=":")
    whole.text((strobe - start) * 1e9, 0.02, " strobe", fontsize=7,
               transform=whole.get_xaxis_transform())
    near.set_ylabel("V")
    near.set_title("RP rise", fontsize=10)
    whole.set_title("read cycle", fontsize=10)
    whole.legend(fontsize=6, loc="center right")
    return figure, {"rp": rp - start, "one": one, "zero": zero, "q": with_q,
                    "one_level": value_at(time, columns[f"v(bl{one})"], strobe) / (2 * half),
                    "zero_level": value_at(time, columns[f"v(bl{zero})"], strobe) / (2 * half)}


def trim_trace(path):
    needed = ["v(vdd)", "v(blr)", "v(cal_done)"] + [f"v(trim{i})" for i in range(4)]
    columns, first = wave(path, needed)
    time = columns[first]
    half = max(columns["v(vdd)"]) / 2
    code = [sum(1 << i for i in range(4) if columns[f"v(trim{i})"][n] > half)
            for n in range(len(time))]
    done = first_crossing(time, columns["v(cal_done)"], half, True)
    if done is None:
        raise DatasheetError(f"{path}: CAL_DONE never rises")
    return time, columns, code, done


def plot_calibration(cal_path, known_path):
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col",
                                gridspec_kw={"height_ratios": [1.6, 1]})
    for column, (path, title) in enumerate(((cal_path, "cal bench, tt"),
                                            (known_path, "known-answer case, tt"))):
        time, columns, code, done = trim_trace(path)
        micro = [t * 1e6 for t in time]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(micro, columns["v(blr)"], color="tab:blue", lw=0.8)
        bottom.step(micro, code, where="post", color="tab:green")
        for axis in (top, bottom):
            axis.axvline(done * 1e6, color="k", lw=0.8, ls=":")
            axis.grid(True, alpha=0.3)
        top.text(done * 1e6, 0.95, " CAL_DONE", fontsize=7, va="top",
                 transform=top.get_xaxis_transform())
        top.set_title(title, fontsize=10)
        bottom.set_xlabel("time (us)")
        bottom.set_ylim(-0.5, max(code) + 1.5)
        bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
        bottom.set_xlim(0, min(micro[-1], done * 1.25e6))
    axes[0][0].set_ylabel("BLR (V)")
    axes[1][0].set_ylabel("TRIM code")
    return figure


def plot_margin(samples, limit):
    figure, axis = plt.subplots(figsize=SIZE)
    numbers = list(samples)
    axis.plot(numbers, [samples[n] for n in numbers], "o", color="tab:blue", ms=4)
    axis.axhline(limit, color="tab:red", lw=1.2)
    axis.text(numbers[-1], limit, f"the specification's limit, {limit:g} mV ", color="tab:red",
              va="bottom", ha="right", fontsize=8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("'1' margin above the trip (mV)")
    axis.set_xlim(numbers[0] - 1, numbers[-1] + 1)
    axis.set_ylim(0, max(samples.values()) * 1.15)
    axis.set_title(f"'1' margin at ss_cold, {len(numbers)} mismatch samples", fontsize=10)
    axis.grid(True, axis="y", alpha=0.3)
    return figure


# known-answer case

def known_answer(cases):
    log = Path(cases) / "known_answer.log"
    trace = Path(cases) / "known_answer" / "calibrated" / "known.txt"
    if not log.is_file() or not trace.is_file():
        raise DatasheetError(f"no finished known-answer case in {cases}: {log.name} and "
                             "known_answer/calibrated/known.txt are made by "
                             f"'tests/run_cases.py known_answer --keep {cases}' (make datasheet)")
    lines = [line[len("known_answer: "):] for line in log.read_text().splitlines()
             if line.startswith("known_answer: ")]
    text = " ".join(lines)
    found = {}
    patterns = {
        "leak": r"replica leakage ([\d.]+) nA",
        "column": r"data column ([\d.]+) nA",
        "resolution": r"resolution ([\d.]+) nA",
        "lsb": r"lsb ([\d.]+) nA",
        "predicted": r"predicted code (\d+)",
        "code": r"code at the end (\d+)",
        "one": r"data '1' at 125 kHz read as (\d)",
        "forced": r"forced to 0 read as (\d)",
    }
    for key, pattern in patterns.items():
        match = re.search(pattern, text)
        if not match:
            raise DatasheetError(f"{log}: no '{pattern}' in the case's output")
        found[key] = float(match[1])
    outcome = [line for line in lines if line.startswith(("pass", "FAIL", "listed miss"))]
    if not outcome:
        raise DatasheetError(f"{log}: the case printed no outcome")
    found["outcome"] = outcome[-1].split(" (")[0]
    return found, trace


# datasheet

def corner_row(run, corners, values):
    return [values(corner) if corner in corners else NOT_RUN for corner in run.corners]


def spec_row(run, label, row, unit, style=".3g", scale=1.0, mark=None):
    corners = run.row_corners(row)
    cells = corner_row(run, corners, lambda corner: number(scaled(run.row(row, corner), scale), style))
    return [label, limit_text(run.spec[row], scale), unit, mark or run.mark(row) or NOT_IN_RUN] + cells


def share(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def scaled(value, scale):
    return None if value is None else value * scale


def log_row(run, label, limit, unit, mark, bench, name, style=".3g", scale=1.0, corners=None):
    corners = corners or run.corners
    cells = corner_row(run, corners,
                       lambda corner: number(scaled(run.figure(bench, corner, name), scale), style))
    return [label, limit, unit, mark] + cells


def build(args):
    out = Path(args.out)
    main = Run(args.signoff, "vicra", args.allow_missing)
    drawn = Run(args.signoff, "vicra_sa", args.allow_missing)
    corners = main.corners
    header = ["Figure", "Limit", "Unit", "Netlist"] + corners

    # nothing is written until every figure is found
    byte_mark = main.bench_mark("byte")
    cal_mark = main.bench_mark("cal")
    timing = {corner: read_timing(main.bench_folder("byte", corner) / "byte.txt") for corner in corners}
    generator, sweep_rows = read_sweep(args.sweep)
    supply = supply_sweep(sweep_rows, args.sweep)
    known, known_trace = known_answer(args.cases)
    slow_period = main.figure("model", "tt", "slow_period_us")
    slow_label = (f"the slow period ({slow_period:g} us)" if slow_period is not None
                  else "the slow period")
    margins = main.samples("one_margin")

    figures = {
        "period": plot_period(sweep_rows, args.sweep),
        "vdd": plot_vdd(sweep_rows, args.sweep),
        "margin": plot_margin(margins, main.spec["one_margin"]["min"]),
        "calibration": plot_calibration(main.bench_folder("cal", "tt") / "calibration.txt",
                                        known_trace),
    }
    figures["read"], read = plot_read(main.bench_folder("byte", "tt") / "byte.txt",
                                      args.allow_missing)
    plots = PLOTS

    def errors(corner):
        if corner not in main.row_corners("read_errors"):
            return NOT_RUN
        main.row("read_errors", corner)
        fast = main.figure("byte", corner, "read_errors_1mhz")
        slow = main.figure("byte", corner, "read_errors_125khz")
        return f"{number(fast, 'int')} / {number(slow, 'int')}"

    electrical = [
        ["Read errors, A5 5A FF 00 at 1 MHz / 125 kHz", limit_text(main.spec["read_errors"]),
         "bits", main.mark("read_errors")] + [errors(corner) for corner in corners],
        spec_row(main, "Sensing time, worst '0' of the byte", "sensing_time", "ns", ".3g"),
        spec_row(drawn, "Sensing time, drawn slice alone", "slice_sensing_time", "ns", ".3g"),
        log_row(main, "Lowest '1' at the strobe", NO_LIMIT, "VDD", byte_mark, "byte",
                "one_strobe_min_share", ".3f"),
        log_row(main, "Highest '0' after RP rises", NO_LIMIT, "VDD", byte_mark, "byte",
                "zero_peak_share", ".2f"),
        log_row(main, "Lowest bit line over the byte run", NO_LIMIT, "mV", byte_mark, "byte",
                "bl_min_v", ".0f", 1000),
        ["'1' margin above the trip, worst of "
         f"{len(margins)} mismatch samples", limit_text(main.spec["one_margin"]), "mV",
         main.mark("one_margin")] + corner_row(main, main.row_corners("one_margin"),
                                               lambda corner: number(min(margins.values()), ".0f")),
        spec_row(main, "Current per bit, 00 at 1.8 V and 1 MHz", "read_current", "uA", ".3f"),
        spec_row(main, "Calibration cycles after reset release", "cal_cycles", "cycles", "int"),
        log_row(main, "Calibrated code", NO_LIMIT, "code", cal_mark, "cal", "code", "int"),
        log_row(main, "I_ref at the calibrated code", NO_LIMIT, "nA", "schematic", "cal",
                "iref_na", ".3g"),
        log_row(main, "DAC LSB", NO_LIMIT, "nA", "schematic", "cal", "lsb_na", ".3g"),
        log_row(main, "Programmed leakage of a data column at BL = VDD", NO_LIMIT, "pA",
                "schematic", "cal", "leak_na", ".3g", 1000),
        spec_row(main, "I_ref over the leakage", "iref_low", "ratio", ".3g", mark="schematic"),
        spec_row(main, "I_ref over max(6 x leakage, 3 LSB)", "iref_high", "ratio", ".2f",
                 mark="schematic"),
        log_row(main, "C_R, the MIM alone", NO_LIMIT, "fF", "schematic", "cal", "c_r_ff", ".4g"),
        log_row(main, "C_R with the slice's own wiring", NO_LIMIT, "fF", cal_mark, "cal",
                "c_r_slice_ff", ".4g"),
        log_row(main, "C_S of a data line", NO_LIMIT, "fF", cal_mark, "cal", "c_s_ff", ".3g"),
        log_row(main, "V_start on a data line", NO_LIMIT, "VDD", cal_mark, "cal",
                "v_start_data_share", ".3f"),
        log_row(main, "V_start on the replica line", NO_LIMIT, "VDD", cal_mark, "cal",
                "v_start_blr_share", ".2f"),
        log_row(main, "C_P, shared lines and timing block per bit", NO_LIMIT, "fF",
                model_mark(main), "model", "c_p_ff", ".3g"),
        spec_row(main, "Model current against the transistors, worst of four", "model_current",
                 "%", ".2g", mark="model"),
    ]

    current_rows = []
    labels = (("00_1mhz", "00 at 1 MHz"), ("ff_1mhz", "FF at 1 MHz"),
              ("00_slow", f"00 at {slow_label}"), ("ff_slow", f"FF at {slow_label}"))
    for key, text in labels:
        current_rows.append(log_row(main, f"Current per bit, {text}, transistors", NO_LIMIT, "uA",
                                    model_mark(main), "model", f"i_{key}_tr_ua", ".3f"))
        current_rows.append(log_row(main, f"Current per bit, {text}, model", NO_LIMIT, "uA",
                                    "model", "model", f"i_{key}_model_ua", ".3f"))
    current_rows.append(log_row(main, "I_ref + VDD C_R / T at 1 MHz", NO_LIMIT, "uA", "equation",
                                "model", "i_eq_1mhz_ua", ".3f"))
    current_rows.append(log_row(main, f"I_ref + VDD C_R / T at {slow_label}", NO_LIMIT, "uA",
                                "equation", "model", "i_eq_slow_ua", ".3f"))

    stretch = []
    for name, label, unit in (("low_supply", "Read errors at 1.2 V, tt", "bits"),
                              ("low_power", "Current per bit at 1.5 V and 640 kHz, tt", "uA")):
        if name not in main.spec:
            continue
        values = main.values.get(name, {})
        if not values:
            raise DatasheetError(f"stretch row {name} has no value in the run's values.csv")
        for where, (value, _) in values.items():
            stretch.append([label, limit_text(main.spec[name]), unit,
                            main.mark(name), number(value, ".3g"), where])

    logic_corner = main.only_corner("logic")
    flow_corner = main.only_corner("flow")
    logic = [
        ["Logic bench failures", "logic_bench", logic_corner, "checks", "int"],
        ["Unknown outputs after reset", "logic_reset", logic_corner, "outputs", "int"],
        ["Flow violations", "flow_violations", flow_corner, "violations", "int"],
        ["Worst setup slack", "flow_setup", flow_corner, "ns", ".3f"],
        ["Worst hold slack", "flow_hold", flow_corner, "ns", ".3f"],
    ]
    logic = [[label, limit_text(main.spec[row]), unit,
              main.mark(row) or {"logic": "model", "flow": "routed"}[main.bench_of(row)],
              number(main.row(row, corner), style)]
             for label, row, corner, unit, style in logic]
    scenarios = []
    for line in main.log_lines("logic", logic_corner, "command.log") or []:
        match = re.match(r"logic_tb: scenario (\w+) checks (\d+) failures (\d+) unknown_outputs (\d+)",
                         line)
        if match:
            scenarios.append(list(match.groups()))
    if not scenarios:
        folder = main.bench_folder("logic", logic_corner)
        main.missing("logic", f"no scenario line in {folder}/command.log")

    cells = {bench: main.cells(bench) for bench in ("byte", "current", "margin", "cal", "model")}
    for bench in ("byte", "current", "margin", "cal"):
        if cells[bench] is None:
            raise DatasheetError(f"no cells file in {main.bench_folder(bench, main.only_corner(bench))}")

    lines = write(args, main, drawn, out, header, electrical, current_rows, stretch, logic,
                  scenarios, timing, read, known, supply, generator, plots, cells, margins)
    out.mkdir(parents=True, exist_ok=True)
    for key, figure in figures.items():
        save(figure, out / PLOTS[key])
    path = out / "datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    return path, [out / name for name in PLOTS.values()]


def model_mark(run):
    cells = run.cells("model")
    if cells is None:
        folder = run.bench_folder("model", run.only_corner("model"))
        return run.missing("model", f"no cells file in {folder}") or NOT_IN_RUN
    return "extracted slices" if "vicra_sa" in cells[0] else "schematic"


def readme_parts():
    text = README.read_text()
    diagram = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.S | re.M)
    if not diagram:
        raise DatasheetError("README.md has no block diagram (a code block under '## Block diagram')")
    pins = None
    lines = text.splitlines()
    for number_, line in enumerate(lines):
        if re.match(r"^\|\s*(Port|Pin|Signal)s?\s*\|", line, re.I):
            end = number_
            while end < len(lines) and lines[end].startswith("|"):
                end += 1
            pins = lines[number_:end]
            break
    return diagram[1], pins


def write(args, main, drawn, out, header, electrical, current_rows, stretch, logic, scenarios,
          timing, read, known, supply, generator, plots, cells, margins):
    diagram, pins = readme_parts()
    if pins is None and not args.allow_missing:
        raise DatasheetError("README.md has no port table (a table whose first column is Port, "
                             "Pin or Signal)")
    layout = os.path.relpath(LAYOUT_PICTURE, out)
    if not LAYOUT_PICTURE.is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing")
    tt = "tt"
    v_start = main.figure("cal", tt, "v_start_data_share")
    lsb = main.figure("cal", tt, "lsb_na")
    ok_supply = [point for point in supply if point[3] == "ok" and point[1] == 0 and point[2] == 0]
    failing = [point for point in supply if point not in ok_supply]
    schematic_blocks = {bench: words(found[1]) for bench, found in cells.items() if found and found[1]}

    md = [f"<!-- Generated by {GENERATOR} from a sign-off run; do not edit by hand. -->",
          "", "# vicra datasheet", "", f"Made from: {args.run}.", ""]

    md += [
        "vicra is the read path of an embedded nonvolatile memory in SKY130. It reads one byte "
        "through eight voltage-type sense amplifiers, one on each bit line, and trims their "
        "keepers with a ninth slice on a replica column at power-up. It reads at 1 MHz, or at "
        "125 kHz in low-power mode, from a 1.5 to 1.98 V supply over 0 to 70 C.",
        "",
        "Each data slice resets its bit line BL with the INIT pulse and then couples it up "
        "through the reading capacitor C_R with the read pulse RP. A line starts at "
        f"V_start = VDD·C_R/(C_R + C_S), {v_start:.2f} VDD at tt in this run. An erased cell "
        "discharges the line, which reads as '0'. Otherwise a keeper, limited to I_ref by a "
        "four-bit binary-weighted pfet current DAC, holds the line against the column's "
        "leakage, which reads as '1'. The level is taken on the CLK fall by a clocked inverter "
        "and the INV3/INV4 latch.",
        "",
        "The DAC is fed from the IREF input (80 nA), with an LSB of "
        f"{lsb:.1f} nA at tt in this run. After reset release the controller steps the trim code "
        "from 0. At each code the replica slice holds a '1' for 8 us on the replica column (one "
        "erased cell and 24 programmed cells) and then reads its '0'. The search stops at the "
        "lowest code that passes, adds one and raises CAL_DONE. If no code passes, CAL_FAIL "
        "rises with CAL_DONE at code 15, and reads go on at that code. RD is ignored until "
        "CAL_DONE.",
        "",
        "## Block diagram", "", "```", diagram, "```", "",
        "## Pins", "",
    ]
    if pins:
        md += pins
    else:
        md += [f"The README holds no port table in this tree, so none is given here ({NOT_IN_RUN})."]
    drawn_figures = drawn.report.get("figures", {})
    for name in ("vicra_sa.area_um2", "vicra_sa.wiring_fF"):
        if name not in drawn_figures:
            raise DatasheetError(f"{drawn.folder}/report.json has no figure {name}")
    md += ["", "## Layout", "",
           "The slice vicra_sa is drawn in Magic. Its area is "
           f"{drawn_figures['vicra_sa.area_um2']:.2f} um2, and its extraction carries "
           f"{drawn_figures['vicra_sa.wiring_fF']:.1f} fF of wiring capacitance "
           "(vicra_sa.toml run).", "",
           f"![vicra_sa layout]({layout})", ""]

    # read timing
    low = min(t["rp_min"] for t in timing.values()) * 1e9
    high = max(t["rp_max"] for t in timing.values()) * 1e9
    md += [
        "## Read timing", "",
        "A read requested by RD high at CLK rise k runs in the cycle from rise k+1 to rise k+2, "
        "and DOUT takes the result at rise k+2. The word line must be settled before RP rises "
        "in the read cycle and held until rise k+2. INIT and RP follow the CLK rise through "
        "fixed delays of the timing block, and the strobe is the CLK fall.", "",
    ]
    md += table(["Event", "Value", "Source"], [
        ["INIT pulse width, data channel", "20 to 60 ns",
         "design target of the timing block, checked in its block runs (doc/crossings.rst, "
         "schematic), not measured in this run"],
        ["RP rise after INIT falls", "at least 2 ns", "design target, as above"],
        ["RP rise after CLK rise k+1", f"{low:.1f} to {high:.1f} ns over the corners",
         "byte bench, every read at the five corners"],
        ["Strobe", f"CLK fall, {max(t['strobe'] for t in timing.values()) * 1e9:.0f} ns after "
         "rise k+1 at 1 MHz", "byte bench clock"],
        ["DOUT change after CLK rise k+2", f"{max(t['dout'] for t in timing.values()) * 1e9:.2f} ns "
         "at most", "byte bench, every read. The controller is co-simulated, so this is the "
         "delay of its bridge models, not of a netlist"],
    ])
    md += ["", "RP rise and DOUT change by corner (byte bench):", ""]
    md += table(["Figure", "Unit"] + list(timing), [
        ["RP rise after CLK rise k+1, fastest", "ns"]
        + [f"{t['rp_min'] * 1e9:.1f}" for t in timing.values()],
        ["RP rise after CLK rise k+1, slowest", "ns"]
        + [f"{t['rp_max'] * 1e9:.1f}" for t in timing.values()],
        ["DOUT change after CLK rise k+2, slowest", "ns"]
        + [f"{t['dout'] * 1e9:.2f}" for t in timing.values()],
    ])
    md += ["", f"![Bit lines and Q of the first A5 read]({plots['read']})", "",
           f"*First A5 read at 1 MHz at tt (byte bench, extracted slices). Bit {read['one']} "
           f"reads '1' and bit {read['zero']} reads '0'. RP rises {read['rp'] * 1e9:.1f} ns after "
           f"the CLK rise, and at the strobe BL{read['one']} is at {share(read['one_level'])} VDD "
           f"and BL{read['zero']} at {share(read['zero_level'])} VDD.*"
           + ("" if read["q"] else " *Q was not saved by the byte deck of this run.*"), ""]

    # electrical
    md += [
        "## Electrical characteristics", "",
        "Figures are from `signoff run signoff/vicra.toml` and, for the drawn slice alone, "
        "`signoff run signoff/vicra_sa.toml`, at the corners of the specification ("
        + ", ".join(f"{name} {corner['vdd']:g} V {corner['temp']:g} C"
                    for name, corner in main.corner_setup.items())
        + "). A limit is the specification's, and 'none' marks a figure without one. "
        "'not run' marks a corner at which the specification does not ask for the row.", "",
    ]
    md += table(header, electrical)
    md += [
        "",
        "A '0' that its erased cell discharges while RP is still rising never reaches the "
        "sensing level of 0.35 VDD, and is counted as sensed at once (0 ns). The '1' margin is "
        "taken from each slice's own sensing inverter, read after the '1' has been taken at the "
        "strobe while a probe ramps the bit line up through the trip, so it errs low.", "",
        f"![Margin of the mismatch samples]({plots['margin']})", "",
        f"*'1' margin above the trip of each of the {len(margins)} mismatch samples at ss_cold "
        f"(margin bench, extracted slices), against the specification's limit of "
        f"{main.spec['one_margin']['min']:g} mV. The worst is {min(margins.values()):.0f} mV.*", "",
    ]

    md += ["### Read current", "",
           "The model bench reads 00 and FF at 1 MHz and at the slow period on the transistors "
           "and on the real-number model, with the same schedule, and compares the current per "
           "bit. The equation is the specification's I_R = I_ref + VDD·C_R/T.", ""]
    md += table(header, current_rows)
    md += ["", "Stretch rows of the specification gate nothing:", ""]
    md += table(["Figure", "Limit", "Unit", "Netlist", "Value", "Where"], stretch)

    # calibration
    md += ["", "## Calibration", "",
           f"![BLR and TRIM during calibration]({plots['calibration']})", "",
           "*Left: the replica line and the trim code from reset release to CAL_DONE at tt (cal "
           "bench, extracted slices). Right: the known-answer case, where the replica column "
           "leaks about 100 nA (schematic slice with estimated wire, tt).*", "",
           "The known-answer case (tests/run_cases.py) raises the replica column's leakage to "
           f"{known['leak']:.1f} nA and a data column's to {known['column']:.1f} nA. With a "
           f"hold-test resolution of {known['resolution']:.1f} nA and an LSB of "
           f"{known['lsb']:.1f} nA the predicted code is {known['predicted']:.0f}, and the "
           f"calibration ended at code {known['code']:.0f}. The leaking data '1' read as "
           f"{known['one']:.0f} at 125 kHz, and as {known['forced']:.0f} with its TRIM forced to "
           f"0. The case printed '{known['outcome']}'. It was run by `make datasheet` from the "
           "tree the datasheet was made in, not by the sign-off.", ""]

    # logic and flow
    md += ["## Logic and flow", "",
           "The logic bench runs the controller's RTL around the real-number model in Icarus "
           "Verilog, and the flow places and routes the controller and times it at its slow "
           "and fast corners.", ""]
    md += table(["Figure", "Limit", "Unit", "Netlist", "Value"], logic)
    if scenarios:
        md += ["", "Logic bench scenarios:", ""]
        md += table(["Scenario", "Checks", "Failures", "Unknown outputs"], scenarios)
    else:
        md += ["", f"Logic bench scenarios: {NOT_IN_RUN}."]

    # sweeps
    md += ["", "## Supply and read period", "",
           "The supply sweep of the byte and the two current plots below come from "
           "doc/sweep_vdd.csv, which `make sweep-vdd` writes with its record doc/sweep_vdd.rst "
           f"(the file names its generator as '{generator}'). They are not part of the "
           "sign-off run.", ""]
    md += table(["VDD (V)", "Read errors, 1 MHz", "Read errors, 125 kHz", "Status"],
                [[f"{v:g}", number(fast, "int"), number(slow, "int"), status]
                 for v, fast, slow, status in supply])
    if ok_supply:
        sentence = f"The byte read without error down to {min(p[0] for p in ok_supply):g} V at tt"
        sentence += (f", and the first failing point was {max(p[0] for p in failing):g} V."
                     if failing else ", the lowest supply of the sweep.")
        md += ["", sentence]
    md += ["", f"![Current per bit against read period]({plots['period']})", "",
           "*Current per bit against the read period at 1.8 V, tt: transistors and model for 00 "
           "and FF, and the specification's equation.*", "",
           f"![Current per bit against VDD]({plots['vdd']})", "",
           "*The same against VDD at read periods of 1 us and 8 us.*", ""]

    # provenance
    md += ["## Netlists", "",
           "The Netlist column says how each figure was simulated:", ""]
    used = sorted({row[3] for row in electrical + current_rows + stretch + logic} - {NOT_IN_RUN})
    md += table(["Netlist", "Meaning"], [[mark, MARK_WORDS.get(mark, mark)] for mark in used])
    groups = {}
    for bench in ("byte", "current", "margin", "model"):
        if bench in schematic_blocks:
            groups.setdefault(schematic_blocks[bench], []).append(bench)
    sentences = [f"The {words(benches)} {'bench takes' if len(benches) == 1 else 'benches take'} "
                 f"{blocks} from their schematics." for blocks, benches in groups.items()]
    md += ["",
           "In the rows of signoff/vicra.toml, which its run marks as schematic, every slice is "
           "simulated from the extraction of the drawn slice (capacitance only). "
           + " ".join(sentences) + " The columns carry estimated wire loads. The cal bench "
           "calibrates on the same netlists, so the cycles, the code, C_S and V_start are marked "
           "'extracted slices'. It measures I_LSB, I_ref and C_R of the MIM on vicra_dac and "
           "vicra_rp alone and the leakage on a column of the bench's cell model, so those "
           "figures and the two ratios of I_ref are marked 'schematic' (the ratios take the code "
           "of the extracted calibration). The known-answer case simulates the slice's schematic "
           "with an estimate of the shared lines' wire."]

    # status
    md += ["", "## Sign-off status", ""]
    for run in (main, drawn):
        md += [f"`signoff run signoff/{run.config}.toml` ended with SIGNOFF {run.verdict}."]
    items = [(f"{run.config}:{name}", reason)
             for run in (main, drawn) for name, reason in run.open_items()]
    if items:
        md += ["", "Open items of the run:", ""]
        md += table(["Item", "Reason"], [[name, reason] for name, reason in items])
    return md


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="the run the datasheet is made from, e.g. 'CI run of commit abc1234'")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder holding the vicra and vicra_sa sign-off runs")
    parser.add_argument("--sweep", default=str(ROOT / "doc" / "sweep_vdd.csv"))
    parser.add_argument("--cases", default=str(ROOT / "build" / "datasheet" / "cases"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--allow-missing", action="store_true",
                        help="while developing only: the model, logic and flow benches may be absent")
    args = parser.parse_args()
    if not args.run.strip():
        print("datasheet: --run must name the run", file=sys.stderr)
        return 2
    args.run = args.run.strip().rstrip(".")
    try:
        path, plots = build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    for plot in plots:
        print(f"datasheet: wrote {plot} ({plot.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
