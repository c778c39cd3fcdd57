#!/usr/bin/env python3
"""Datasheet of vicra: doc/datasheet.md and its plots, from one sign-off run of
each configuration, the supply and period sweeps, the crossings record and the
known-answer case."""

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
LOGS = ("run.log", "post.log", "command.log")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
SIZE = (6, 3.5)
DPI = 100
PNG_LIMIT = 80_000
NOT_IN_RUN = "not in this run"
NETLIST_TABLE = "<netlist table>"
NOT_RUN = "not run"
NO_LIMIT = "none"
SWEEP_COLUMNS = ["sweep", "vdd", "period_us", "pattern", "transistor_ua", "model_ua",
                 "equation_ua", "read_errors_1mhz", "read_errors_125khz", "status", "run"]
PLOTS = {
    "period": "datasheet_current_period.png",
    "vdd": "datasheet_current_vdd.png",
    "read": "datasheet_read.png",
    "margin": "datasheet_margin.png",
    "calibration": "datasheet_calibration.png",
    "corners": "datasheet_current_corners.png",
}
README = ROOT / "README.md"
LAYOUT_PICTURE = ROOT / "doc" / "vicra_sa_layout.png"
MACRO_PICTURE = ROOT / "doc" / "vicra_macro_layout.png"
CROSSINGS = ROOT / "doc" / "crossings.rst"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
# drawn blocks whose own configurations may not have run yet
DRAWN_LATER = ("vicra_core", "vicra_timing")
DRAWN_NAMES = {"vicra_sa": "slice", "vicra_core": "core", "vicra_timing": "timing block"}
MARK_WORDS = {
    "extracted": "a drawn block alone, from its extraction",
    "extracted slices": "eight data slices from the extraction of the drawn slice, the other "
                        "blocks from their schematics",
    "extracted core": "the drawn core from its extraction, the other blocks from their schematics",
    "extracted macro": "the drawn core and timing block from their extraction",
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
        self.absent = set()
        setup = load_toml(ROOT / "signoff" / f"{config}.toml")
        limits = load_toml(ROOT / setup["include"])
        self.corner_setup = {corner["name"]: corner for corner in limits["corner"]}
        self.corners = list(self.corner_setup)
        self.spec = {row["name"]: row for row in limits.get("spec", [])}
        self.own_rows = {row["name"] for row in setup.get("spec", [])}
        self.spec.update({row["name"]: row for row in setup.get("spec", [])})
        self.cell_names = set(setup.get("library", {}).get("cells", []))
        self.cell_names |= {cell["name"] for cell in setup.get("cell", [])}
        report = self.folder / "report.json"
        if report.is_file():
            self.report = json.loads(report.read_text())
        elif allow_missing:
            print(f"datasheet: no report.json in {self.folder}, so the verdict, the open items "
                  "and the run's figures are left out (--allow-missing)", file=sys.stderr)
            self.report = {"verdict": None, "checks": {}, "figures": {}}
        else:
            raise DatasheetError(f"no sign-off run of signoff/{config}.toml in {self.folder}: "
                                 "report.json is missing")
        self.values = self.read_values()
        self.logs = {}

    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file() and not self.spec:
            return {}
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
        """A figure that is not in the run: an error, or with --allow-missing a note."""
        if not self.allow_missing:
            raise DatasheetError(text)
        if (bench, text) not in self.absent:
            self.absent.add((bench, text))
            print(f"datasheet: {text}; left out (--allow-missing)", file=sys.stderr)
        return None

    def bench_of(self, row):
        return self.spec[row]["figure"].split(".")[0]

    def limit_owner(self, row):
        return "project" if row in self.own_rows else "specification"

    def row(self, row, where):
        entry = self.values.get(row, {}).get(where)
        if entry is None:
            return self.missing(self.bench_of(row), f"signoff/{self.config}.toml row {row} has "
                                f"no value at {where} in {self.folder}/spec/values.csv")
        return entry[0]

    def row_values(self, row):
        """Every value of a row, by where it was taken."""
        found = {where: value for where, (value, _) in self.values.get(row, {}).items()}
        if not found:
            self.missing(self.bench_of(row), f"signoff/{self.config}.toml row {row} is not in "
                         f"{self.folder}/spec/values.csv")
        return found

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
            self.missing(self.bench_of(row), f"signoff/{self.config}.toml row {row}: "
                         f"{len(found)} samples in {self.folder}/spec/values.csv, the row asks "
                         f"for {expected}")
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
            if not folder.is_dir():
                return self.missing(bench, f"no run of bench {bench} at {corner}: {folder} "
                                    "does not exist")
            return self.missing(bench, f"no figure {bench}.{name} at {corner}: no line "
                                f"'{name} = ...' in {folder}/{{{','.join(LOGS)}}}")
        if not math.isfinite(value):
            raise DatasheetError(f"figure {bench}.{name} at {corner} is {value}")
        return value

    def corner_figures(self, bench, name, corners=None):
        """A bench's figure at every corner where it was found."""
        found = {}
        for corner in corners or self.corners:
            value = self.figure(bench, corner, name)
            if value is not None:
                found[corner] = value
        return found

    def solver(self, bench):
        """Integration method of a bench's deck as run, with its trtol where the deck sets it."""
        path = self.bench_folder(bench, self.only_corner(bench)) / "run.sp"
        if not path.is_file():
            return self.missing(bench, f"no deck {path}")
        text = path.read_text(errors="replace")
        method = "gear" if re.search(r"(?im)^\.options?\b.*\bmethod\s*=\s*gear", text) else "trapezoidal"
        # d_cosim cuts trtol from 7 to 1, and xtrtol sets it back after that
        relaxed = re.search(r"(?im)^set\s+xtrtol\s*=\s*(\d+)", text)
        given = re.search(r"(?im)^\.options?\b.*\btrtol\s*=\s*(\d+)", text)
        trtol = (relaxed or given)[1] if relaxed or given else "1" if "d_cosim" in text else "7"
        return f"{method} at trtol {trtol}"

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

    def signoff_word(self, row):
        """The netlist word of a row as the sign-off's values file gives it."""
        netlists = {netlist for _, netlist in self.values.get(row, {}).values()}
        return netlists.pop() if len(netlists) == 1 else None

    def bench_mark(self, bench):
        cells = self.cells(bench)
        if cells is None:
            folder = self.bench_folder(bench, self.only_corner(bench))
            return self.missing(bench, f"no cells file in {folder}, so the netlist of bench "
                                f"{bench} is unknown") or NOT_IN_RUN
        return extracted_mark(cells[0])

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


def sweep_commits(rows, path):
    """Commits that the sweep's points were run on, from its run column."""
    commits = []
    for entry in rows:
        match = re.fullmatch(r"commit ([0-9a-f]{7,40})", (entry.get("run") or "").strip())
        if not match:
            raise DatasheetError(f"{path} line {entry['line']}: the run column is "
                                 f"{entry.get('run')!r}, not 'commit HASH'")
        if match[1] not in commits:
            commits.append(match[1])
    return commits


# waveforms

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


BYTE_COLUMNS = ["v(vdd)", "v(clk)", "v(xbyte.xmacro.rpd)", "v(xbyte.xmacro.end)"]


def decision_time(time, enable, half, end):
    """EN's fall just after the CLK rise that ends a read, where the latch decides."""
    return first_crossing(time, enable, half, False, end - 1e-9, end + schedule.DOUT_SAMPLE_DELAY)


def read_timing(path):
    """RP's rise after the CLK rise that starts each read cycle, and EN's fall after
    the rise that ends it, over every read of one byte run."""
    columns, first = wave(path, BYTE_COLUMNS)
    time = columns[first]
    half = max(columns["v(vdd)"]) / 2
    rises = clock_rises(path, time, columns, half)
    rp, decision = [], []
    for index, _, _ in schedule.reads():
        start, end = rises[index + 1], rises[index + 2]
        rise = first_crossing(time, columns["v(xbyte.xmacro.rpd)"], half, True, start, end)
        fall = decision_time(time, columns["v(xbyte.xmacro.end)"], half, end)
        if rise is None or fall is None:
            raise DatasheetError(f"{path}: no RP rise, or no EN fall after the rise that ends "
                                 f"the read cycle at {start * 1e6:.3f} us")
        rp.append(rise - start)
        decision.append(fall - end)
    return {"rp_min": min(rp), "rp_max": max(rp), "en_min": min(decision),
            "en_max": max(decision)}


def first_read(rate="1mhz", word=0xA5):
    row = {value: key for key, value in schedule.ROWS.items()}[word]
    for index, read_row, read_rate in schedule.reads():
        if read_row == row and read_rate == rate:
            return index
    raise DatasheetError(f"the read schedule has no {word:02X} read at {rate}")


def plot_read(path):
    word = 0xA5
    one = next(b for b in range(BITS) if (word >> b) & 1)
    zero = next(b for b in range(BITS) if not (word >> b) & 1)
    needed = BYTE_COLUMNS + [f"v(bl{one})", f"v(bl{zero})", f"v(q{one})", f"v(q{zero})"]
    columns, first = wave(path, needed)
    time = columns[first]
    half = max(columns["v(vdd)"]) / 2
    rises = clock_rises(path, time, columns, half)
    index = first_read()
    start, end = rises[index + 1], rises[index + 2]
    rp = first_crossing(time, columns["v(xbyte.xmacro.rpd)"], half, True, start, end)
    decision = decision_time(time, columns["v(xbyte.xmacro.end)"], half, end)
    if rp is None or decision is None:
        raise DatasheetError(f"{path}: no RP rise or no EN fall in the first A5 read")

    def trace(name, low, high):
        points = [(t, v) for t, v in zip(time, columns[name]) if low <= t <= high]
        return [(t - start) * 1e9 for t, _ in points], [v for _, v in points]

    figure, (near, whole) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1.4]})
    spans = ((near, rp - 5e-9, rp + 25e-9), (whole, start - 20e-9, end + 40e-9))
    for axis, low, high in spans:
        axis.plot(*trace("v(xbyte.xmacro.rpd)", low, high), color="0.6", lw=1, label="RP")
        axis.plot(*trace(f"v(bl{one})", low, high), color="tab:blue", label=f"BL{one} ('1')")
        axis.plot(*trace(f"v(bl{zero})", low, high), color="tab:red", label=f"BL{zero} ('0')")
        axis.set_xlabel("time after the CLK rise (ns)")
        axis.grid(True, alpha=0.3)
    whole.plot(*trace("v(xbyte.xmacro.end)", start - 20e-9, end + 40e-9), color="tab:green", lw=0.8,
               label="EN")
    whole.plot(*trace(f"v(q{one})", start - 20e-9, end + 40e-9), "--", color="tab:blue",
               label=f"Q{one}")
    whole.plot(*trace(f"v(q{zero})", start - 20e-9, end + 40e-9), "--", color="tab:red",
               label=f"Q{zero}")
    whole.axvline((decision - start) * 1e9, color="k", lw=0.8, ls=":")
    whole.text((decision - start) * 1e9, 0.02, "decision ", fontsize=7, ha="right",
               transform=whole.get_xaxis_transform())
    near.set_ylabel("V")
    near.set_title("RP rise", fontsize=10)
    whole.set_title("read cycle", fontsize=10)
    whole.legend(fontsize=6, loc="center left")
    return figure, {"rp": rp - start, "decision": decision - end, "one": one, "zero": zero,
                    "one_level": value_at(time, columns[f"v(bl{one})"], decision) / (2 * half),
                    "zero_level": value_at(time, columns[f"v(bl{zero})"], decision) / (2 * half)}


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
    panels = [(cal_path, "cal bench, tt")]
    if known_path is not None:
        panels.append((known_path, "known-answer case, tt"))
    figure, axes = plt.subplots(2, len(panels), figsize=SIZE, sharex="col", squeeze=False,
                                gridspec_kw={"height_ratios": [1.6, 1]})
    for column, (path, title) in enumerate(panels):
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

def known_answer(cases, run):
    log = Path(cases) / "known_answer.log"
    trace = Path(cases) / "known_answer" / "calibrated" / "known.txt"
    if not log.is_file() or not trace.is_file():
        run.missing("known_answer", f"no finished known-answer case in {cases}: {log.name} and "
                    "known_answer/calibrated/known.txt are made by "
                    f"'tests/run_cases.py known_answer --keep {cases}' (make datasheet)")
        return None, None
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


# crossings record

def crossing_rp_rise(path):
    """Earliest RP rise after the CLK rise over the crossings, with its crossing,
    from the timing rows of the crossings record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the crossings record {path}: {error.strerror}") from None
    setups, rises = {}, []
    for line in lines:
        match = re.match(r"^(\d+)\s+(tt|ss|ff|sf|fs)\s+([\d.]+) V\s+(\d+) C\s+(\S.*?)\s*$", line)
        if match:
            setups[match[1]] = (f"{match[2]}, {match[3]} V, {match[4]} C, R and C "
                                f"{match[5].split(',')[0]}")
        match = re.match(r"^(\d+)\s+timing\s+rp_rise_min\s+.*\s(\S+) ns\s*$", line)
        if match:
            try:
                rises.append((float(match[2]), match[1]))
            except ValueError:
                raise DatasheetError(f"{path}: unreadable line '{line}'") from None
    if not rises:
        return None
    value, crossing = min(rises)
    if crossing not in setups:
        raise DatasheetError(f"{path}: crossing {crossing} is not in its table of crossings")
    return value, setups[crossing]


# datasheet

ROW_LABELS = {
    "read_errors_typ": "Read errors, A5 5A FF 00 at 1 MHz and 125 kHz, tt",
    "read_errors": "Read errors, the same at every corner",
    "read_current": "Current per bit, 00 at 1.8 V and 1 MHz",
    "sensing_time": "Sensing time, worst '0' of the byte",
    "one_margin": "'1' margin above the trip, worst over mismatch at ss_cold",
    "cal_cycles": "Calibration cycles after reset release",
    "iref_low": "Calibrated I_ref over a column's leakage",
    "iref_high": "Calibrated I_ref over max(6 x leakage, 3 LSB)",
    "model_current": "Model current against the transistors, worst of six windows",
    "read_errors_4mhz": "Read errors, A5 5A FF 00 at 4 MHz",
    "read_current_4mhz_typ": "Current per bit, 00 at 1.8 V and 4 MHz, tt",
    "read_current_4mhz": "Current per bit, 00 at 4 MHz, every corner",
    "pd_current_typ": "Macro current in power-down, IREF off, tt",
    "pd_current_hot": "Macro current in power-down, IREF off, ff_hot",
    "pd_read_errors": "Read errors of the first reads after power-down, 125 kHz",
    "logic_bench": "Logic bench failures",
    "logic_reset": "Unknown controller outputs after reset",
    "flow_violations": "Routing violations of the controller",
    "flow_setup": "Worst setup slack, slow and fast corners, 5% derate",
    "flow_hold": "Worst hold slack, slow and fast corners, 5% derate",
    "low_supply": "Read errors at 1.2 V, tt",
    "low_power": "Current per bit, 00 at 1.5 V and 640 kHz",
    "en_init_gap": "EN fall to INIT rise, data and replica channels",
    "read_current_budget": "Current per bit, 00 at 1.8 V and 1 MHz, charge budget",
    "low_power_budget": "Current per bit, 00 at 1.5 V and 640 kHz, charge budget",
    "slice_sensing_time": "Sensing time, drawn slice alone",
}
# rows whose figure moves with the solver, named beside it
SOLVER_NAMED = {"one_margin"}
# rows measured on blocks that the bench's cells file does not show
ROW_MARKS = {"iref_low": "schematic", "iref_high": "schematic", "model_current": "model"}

MODES = [
    ["Read, 1 MHz", "RATE = 0", "One read a cycle while RD is high. The hold test lasts 8 cycles."],
    ["Fast read, 4 MHz", "RATE = 1", "The same read cycle at 250 ns, from a VDD of 1.5 V. The hold "
     "test lasts 32 cycles."],
    ["Low power, 125 kHz", "RATE = 2", "The same read cycle at 8 us. The hold test lasts one cycle."],
    ["Power-down", "PD high", "Every channel idle (INIT high, RP low, EN low) and PBIAS pulled to "
     "VDD, so that no DAC unit conducts and IREF may stop. TRIM and DOUT are kept and RD is "
     "ignored. CLK must run two more rises after PD rises and may then stop low."],
    ["Wake-up", "PD low", "Reads run from the rise that samples PD low at the kept code, with no "
     "wait, while the keeper current returns as PBIAS settles. A calibration waits twelve hold "
     "windows (96 us) from PDM's fall before its first replica step."],
    ["Recalibration", "CAL rise, or RST_N", "The calibration of a reset without the reset. "
     "CAL_DONE falls at its start and rises at its end, TRIM starts again at 0, DOUT holds and RD "
     "is ignored meanwhile. A CAL in power-down runs when PD falls."],
]
RATES = [(0, "1 MHz", 1.0), (1, "4 MHz", 0.25), (2, "125 kHz", 8.0)]

CORNER_USE = {
    "tt": "typical",
    "ss_cold": "headroom, '1' margin and sensing time",
    "ff_hot": "leakage and trim range",
    "fs_hot": "lowest '1' above the trip (fs trips the inverters highest, with the low MIM)",
    "sf_cold": "fastest nfet edges at the CLK rise and highest V_start of a '0'",
}


def corner_row(run, corners, values):
    return [values(corner) if corner in corners else NOT_RUN for corner in run.corners]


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


def status(values, low=None, high=None, schematic=False, stretch=False):
    """A row's status in the sign-off's words, from its values and its limit."""
    if not values:
        return NOT_IN_RUN
    met = all((low is None or value >= low) and (high is None or value <= high)
              for value in values)
    text = ("met on the schematic" if schematic else "met") if met else "not met"
    return f"{text} (stretch)" if stretch else text


def typical(found):
    """The value taken at tt, or at tt with other settings, if there is one."""
    for where, value in found.items():
        if where == "tt" or where.startswith("tt "):
            return value
    return None


def spread(found, style):
    values = list(found.values())
    if not values:
        return [NOT_IN_RUN] * 3
    return [number(min(values), style), number(typical(found), style) if typical(found)
            is not None else "-", number(max(values), style)]


def readme_diagram():
    text = README.read_text()
    diagram = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.S | re.M)
    if not diagram:
        raise DatasheetError("README.md has no block diagram (a code block under '## Block diagram')")
    return diagram[1]


def extracted_mark(extracted):
    """The datasheet's word for a netlist with these cells extracted."""
    drawn = set(extracted)
    if not drawn:
        return "schematic"
    if drawn == {"vicra_sa"}:
        return "extracted slices"
    if {"vicra_core", "vicra_timing"} <= drawn:
        return "extracted macro"
    if "vicra_core" in drawn:
        return "extracted core"
    return "extracted " + words(sorted(drawn))


def model_mark(run):
    return run.bench_mark("model")


def bias_figure(run):
    """PBIAS at tt, where the cal or model bench prints it, as (volts, bench)."""
    for bench in ("cal", "model"):
        for name, value in run.figures(bench, "tt").items():
            if name.startswith("pbias") and name.endswith("_v"):
                return value, bench
    return None


def drawn_runs(signoff, allow_missing):
    """The analog configurations of the drawn blocks, by name, with None for one
    that has no run in the sign-off folder."""
    runs = {"vicra_sa": Run(signoff, "vicra_sa", allow_missing)}
    for config in DRAWN_LATER:
        if (Path(signoff) / config / "report.json").is_file():
            runs[config] = Run(signoff, config, allow_missing)
        else:
            runs[config] = None
    return runs


def mcu_budget(path):
    """The microcontroller's input budget of the flow's constraints, as the
    fraction of the period by which RD, RATE, PD and CAL may arrive after the
    rise and the least delay after it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the flow's constraints {path}: {error.strerror}") from None
    late = re.search(r"set_input_delay -clock clk -max \[expr \{([\d.]+) \* \$clk_period\}\] \$from_mcu",
                     text)
    early = re.search(r"set_input_delay -clock clk -min ([\d.]+) \$from_mcu", text)
    if not late or not early:
        raise DatasheetError(f"{path}: no -max and -min input delay of $from_mcu")
    return float(late[1]), float(early[1])


def logic_calibrations(run):
    """Rises to CAL_DONE in the logic bench, by start and RATE, over its scenarios,
    as {(start, rate): (lowest, highest, scenarios)}."""
    corner = run.only_corner("logic")
    folder = run.bench_folder("logic", corner)
    found = {}
    for path in sorted(folder.glob("*.log")):
        if path.name in LOGS:
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^(\S+): RATE (\d) cal_done at rise (\d+) after the (release|CAL rise|PD fall),",
                             line)
            if match:
                found.setdefault((match[4], int(match[2])), {}).setdefault(match[1], []).append(int(match[3]))
    return {key: (min(min(v) for v in scenarios.values()), max(max(v) for v in scenarios.values()),
                  sorted(scenarios))
            for key, scenarios in found.items()}


def macro_footprint(folder):
    """Width and height of vicra_macro in um, from its GDS, or else its LEF."""
    gds = Path(folder) / "vicra_macro.gds"
    lef = Path(folder) / "vicra_macro.lef"
    if gds.is_file():
        try:
            import klayout.db as kdb
        except ImportError:
            kdb = None
        if kdb is not None:
            layout = kdb.Layout()
            layout.read(str(gds))
            cell = layout.cell("vicra_macro")
            if cell is None:
                raise DatasheetError(f"{gds} has no cell vicra_macro")
            box = cell.dbbox()
            return box.width(), box.height(), f"the bounding box of {gds.name}"
    if lef.is_file():
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.M)
        if not match:
            raise DatasheetError(f"{lef} has no SIZE line")
        return float(match[1]), float(match[2]), f"the SIZE of {lef.name}"
    if gds.is_file():
        raise DatasheetError(f"{gds} exists, but neither the klayout module nor {lef.name} is "
                             "there to measure it")
    return None


def build(args):
    out = Path(args.out)
    main = Run(args.signoff, "vicra", args.allow_missing)
    drawn = drawn_runs(args.signoff, args.allow_missing)
    corners = main.corners
    header = ["Figure", "Limit", "Unit", "Netlist"] + corners

    # nothing is written until every figure is found
    byte_mark = main.bench_mark("byte")
    cal_mark = main.bench_mark("cal")
    # the timing bench runs in the timing block's own configuration once it is drawn
    timing_run = drawn.get("vicra_timing") or main
    timing_mark = timing_run.bench_mark("timing")
    byte_timing = {}
    for corner in corners:
        table_path = main.bench_folder("byte", corner) / "byte.txt"
        if table_path.is_file():
            byte_timing[corner] = read_timing(table_path)
        else:
            main.missing("byte", f"{table_path} is missing")
    generator, sweep_rows = read_sweep(args.sweep)
    supply = supply_sweep(sweep_rows, args.sweep)
    commits = sweep_commits(sweep_rows, args.sweep)
    known, known_trace = known_answer(args.cases, main)
    crossing = crossing_rp_rise(args.crossings)
    if crossing is None:
        main.missing("crossings", f"{args.crossings} has no timing rp_rise_min row; it is "
                     "written by the crossings script of this release")
    margins = main.samples("one_margin")
    corner_currents = model_currents(main)

    figures = {
        "period": plot_period(sweep_rows, args.sweep),
        "vdd": plot_vdd(sweep_rows, args.sweep),
        "calibration": plot_calibration(main.bench_folder("cal", "tt") / "calibration.txt",
                                        known_trace),
    }
    if corner_currents:
        figures["corners"] = plot_corner_currents(corner_currents)
    if margins:
        figures["margin"] = plot_margin(margins, main.spec["one_margin"]["min"])
    figures["read"], read = plot_read(main.bench_folder("byte", "tt") / "byte.txt")

    context = dict(args=args, main=main, drawn=drawn, out=out, header=header,
                   byte_mark=byte_mark, cal_mark=cal_mark, timing_mark=timing_mark,
                   timing_run=timing_run,
                   byte_timing=byte_timing, generator=generator, supply=supply,
                   commits=commits, known=known, crossing=crossing, margins=margins,
                   read=read, plots=PLOTS, drawn_plots=set(figures),
                   corner_currents=corner_currents,
                   budget=mcu_budget(args.constraints),
                   calibrations=logic_calibrations(main),
                   footprint=macro_footprint(args.layout))
    lines = compose(context)
    out.mkdir(parents=True, exist_ok=True)
    for key, figure in figures.items():
        save(figure, out / PLOTS[key])
    path = out / "datasheet.md"
    path.write_text("\n".join(lines) + "\n")
    return path, [out / PLOTS[key] for key in figures]


# current against the read period, every corner

CURRENT_READS = (("1mhz", 1.0), ("4mhz", 0.25), ("slow", None))


def model_currents(run):
    """The model bench's current per bit at each corner, as
    {corner: {(pattern, period_us): (transistors, model, equation)}}."""
    found = {}
    for corner in run.corners:
        slow = run.figure("model", corner, "slow_period_us")
        entry = {}
        for key, period in CURRENT_READS:
            period = slow if period is None else period
            equation = run.figure("model", corner, f"i_eq_{key}_ua")
            for pattern in ("00", "ff"):
                transistors = run.figure("model", corner, f"i_{pattern}_{key}_tr_ua")
                model = run.figure("model", corner, f"i_{pattern}_{key}_model_ua")
                if None not in (period, transistors, model, equation):
                    entry[(pattern, period)] = (transistors, model, equation)
        if entry:
            found[corner] = entry
    return found


def plot_corner_currents(found):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    corners = list(found)
    for axis, pattern in zip(axes, ("00", "ff")):
        periods = sorted({period for entry in found.values() for p, period in entry if p == pattern})
        for index, (label, style, colour, shift) in enumerate((
                ("transistors", "o-", "tab:blue", 1.0),
                ("model", "s--", "tab:orange", 1.06),
                ("I_ref + VDD C_R / T", "^:", "k", 0.94))):
            typ, low, high = [], [], []
            for period in periods:
                values = [found[c][(pattern, period)][index] for c in corners
                          if (pattern, period) in found[c]]
                middle = (found["tt"][(pattern, period)][index]
                          if "tt" in found and (pattern, period) in found["tt"] else values[0])
                typ.append(middle)
                low.append(middle - min(values))
                high.append(max(values) - middle)
            axis.errorbar([p * shift for p in periods], typ, yerr=[low, high], fmt=style,
                          color=colour, ms=3, capsize=3, lw=1, label=label)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.xaxis.set_minor_locator(NullLocator())
        axis.set_xticks(periods)
        axis.set_xticklabels([f"{p:g}" for p in periods])
        axis.set_xlabel("read period (us)")
        axis.set_title(f"reading {pattern.upper()}", fontsize=10)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("current per bit (uA)")
    axes[0].legend(fontsize=6)
    return figure


# datasheet

def compose(context):
    args = context["args"]
    md = [f"<!-- Generated by {GENERATOR} from a sign-off run; do not edit by hand. -->",
          "", "# vicra datasheet", "", f"Made from: {args.run}.", ""]
    for section in (description, operating_conditions, pins, corner_table, modes, timing,
                    electrical, power_down, area, read_current, deliverables, sign_off,
                    read_cycle, bit_line_figures, calibration, logic_and_flow, sweeps):
        md += section(context)

    # the netlist words that the tables use
    marks = set()
    for line in md:
        if line.startswith("|"):
            for cell in line.strip("|").split("|"):
                cell = cell.strip()
                for word in (cell, cell.split(",")[0]):
                    if word in MARK_WORDS:
                        marks.add(word)
    where = md.index(NETLIST_TABLE)
    md[where:where + 1] = table(["Netlist", "Meaning"], [[mark, MARK_WORDS[mark]]
                                                         for mark in sorted(marks)])
    return md


def description(context):
    main = context["main"]
    v_start = main.figure("cal", "tt", "v_start_data_share")
    lsb = main.figure("cal", "tt", "lsb_na")
    return [
        "vicra is the read path of an embedded nonvolatile memory in SKY130. It reads one byte "
        "through eight voltage-type sense amplifiers, one on each bit line, and trims their "
        "keepers with a ninth slice on a replica column at power-up. It reads at 1 MHz, at 4 MHz "
        "when the microcontroller runs fast, or at 125 kHz in low-power mode, from a 1.5 to "
        "1.98 V supply over 0 to 70 C. It powers down with IREF stopped and recalibrates on "
        "request without a reset.",
        "",
        "Each data slice resets its bit line BL with the INIT pulse and then couples it up "
        "through the reading capacitor C_R with the read pulse RP. A line starts at "
        f"V_start = VDD·C_R/(C_R + C_S), {number(v_start, '.2f')} VDD at tt in this run. An erased "
        "cell discharges the line, which reads as '0'. Otherwise a keeper, limited to I_ref by a "
        "four-bit binary-weighted pfet current DAC, holds the line against the column's "
        "leakage, which reads as '1'. EN is high through the low half of the read cycle, so the "
        "clocked inverter follows BL, and the INV3/INV4 latch decides when EN falls just after "
        "the CLK rise that ends the read.",
        "",
        "The DAC is fed from the IREF input (20 nA, one LSB), with an LSB of "
        f"{number(lsb, '.1f')} nA at tt in this run. After reset release the controller steps the "
        "trim code from 0. At each code the replica slice holds a '1' for 8 us on the replica "
        "column (one erased cell and 24 programmed cells) and then reads its '0'. The search "
        "stops at the lowest code that passes, adds one and raises CAL_DONE. If no code passes, "
        "CAL_FAIL rises with CAL_DONE at code 15, and reads go on at that code. RD is ignored "
        "until CAL_DONE.",
        "",
        "The IP is delivered as two parts. The analog macro vicra_macro contains the timing "
        "block vicra_timing and the core vicra_core (nine slices and the bias). The controller "
        "vicra_ctrl is synthesised logic on sky130_fd_sc_hd. The SystemVerilog top vicra joins "
        "the controller to the macro's real-number model for logic simulation.",
        "",
        "## Block diagram", "", "```", readme_diagram(), "```", "",
    ]


def operating_conditions(context):
    main = context["main"]
    vdds = [corner["vdd"] for corner in main.corner_setup.values()]
    temps = [corner["temp"] for corner in main.corner_setup.values()]
    typ = main.corner_setup.get("tt", {})
    bias = bias_figure(main)
    compliance = (f"PBIAS is at {bias[0]:.3f} V at tt ({bias[1]} bench), and the sink must work "
                  "from that level up to VDD" if bias else
                  "the pin sits at PBIAS, about 0.9 V below VDD at tt, and is pulled to VDD in "
                  "power-down, so the sink must work from that level up to VDD. No bench of this "
                  "run measures PBIAS")
    md = ["## Operating conditions", ""]
    md += table(["Parameter", "Min", "Typ", "Max", "Unit", "Note"], [
        ["VDD", f"{min(vdds):g}", f"{typ.get('vdd', '-'):g}", f"{max(vdds):g}", "V", ""],
        ["Temperature", f"{min(temps):g}", f"{typ.get('temp', '-'):g}", f"{max(temps):g}", "C", ""],
        ["CLK, read (RATE = 0)", "", "1", "", "MHz", "calibration runs at the RATE set"],
        ["CLK, fast read (RATE = 1)", "", "4", "", "MHz", "VDD of 1.5 V and more"],
        ["CLK, low-power read (RATE = 2)", "", "0.125", "", "MHz", ""],
        ["IREF, sunk from the IREF pin", "", "20", "", "nA", compliance],
        ["V_CG, control gate of the erased cells", "", "1.2", "", "V", "as in the benches"],
        ["V_CGP, control gate of the programmed cells", "", "0", "", "V",
         "V_CG - dV_T, with dV_T = 1.2 V in the benches"],
    ])
    md += ["", "### Power-up order", "",
           "VDD comes up first, then IREF and V_CG. RST_N must be released at least 60 us "
           "after IREF, because calibration starts at its release and measures the keeper "
           "current that PBIAS sets. PBIAS drives the gates of 135 DAC units and the reference "
           "unit from 20 nA, and a unit's current comes within 1% of its final value 47 to 55 us "
           "after a 0.5 us supply ramp at the five corners (the bias power-up deck of the block "
           "tests, on the schematic, not a bench of this run). CLK must run during the wait, "
           "because the timing block's registers come up in no fixed state. The benches of this "
           "run do not simulate the wait. They start from the DC operating point with VDD, V_CG "
           "and IREF at their final values and the timing block's registers as a CLK rise in "
           "reset leaves them, which is the state the power-up order gives when RST_N is "
           "released.", ""]
    return md


MACRO_PINS = [
    ["VDD", "supply", "1.5", "1.98", "Core supply"],
    ["VSS", "supply", "0", "0", "Ground"],
    ["CLK", "input", "0", "VDD", "Read clock, the same clock as vicra_ctrl's"],
    ["ACTD, STBD", "input", "0", "VDD", "Data channel active, and strobed in this cycle, from vicra_ctrl"],
    ["ACTR, HOLDR, STBR", "input", "0", "VDD", "Replica channel active, its reset skipped, and "
     "strobed in this cycle, from vicra_ctrl"],
    ["WLEI, WLPI", "input", "0", "VDD", "Replica select lines from vicra_ctrl, registered onto WLE and WLP"],
    ["PDM", "input", "0", "VDD", "Power-down from vicra_ctrl. Every channel idles and PBIAS is pulled to VDD"],
    ["TRIM0 to TRIM3", "input", "0", "VDD", "Keeper code from vicra_ctrl"],
    ["IREF", "input", "PBIAS", "VDD", "Reference current, 20 nA sunk through one diode-connected DAC unit. "
     "It may stop while PDM is high"],
    ["BL0 to BL7", "inout", "{bl_min}", "VDD", "Data bit lines, one column of 16 cells each"],
    ["BLR", "inout", "0", "VDD", "Replica bit line"],
    ["WLE, WLP", "output", "0", "VDD", "Select lines of the replica's erased cell and of its 24 "
     "programmed cells"],
    ["Q0 to Q7", "output", "0", "VDD", "Data latches, to vicra_ctrl"],
    ["QR", "output", "0", "VDD", "Replica latch, to vicra_ctrl"],
]

TOP_PINS = [
    ["clk", "input", "0", "VDD", "Read clock at 1 MHz, 4 MHz or 125 kHz, as rate gives it"],
    ["rst_n", "input", "0", "VDD", "Asynchronous reset, active low. Calibration starts at its release"],
    ["rd", "input", "0", "VDD", "Read request, one read a cycle while high, after cal_done and "
     "outside power-down"],
    ["rate[1:0]", "input", "0", "VDD", "Clock period: 0 for 1 MHz, 1 for 4 MHz, 2 for 125 kHz (3 acts as 0)"],
    ["pd", "input", "0", "VDD", "Power-down, sampled on the clock rise"],
    ["cal", "input", "0", "VDD", "Recalibration, taken at a sampled rise"],
    ["erased[7:0]", "input", "-", "-", "Behavioural view only. A bit is high while the selected "
     "cell of its column is erased, standing in for the bit lines"],
    ["dout[7:0]", "output", "0", "VDD", "Read data, updated on the clock fall after the rise that "
     "ends a read"],
    ["cal_done", "output", "0", "VDD", "Calibration finished"],
    ["cal_fail", "output", "0", "VDD", "Calibration finished at full scale without a pass"],
]


def pins(context):
    main = context["main"]
    lows = main.corner_figures("byte", "bl_min_v")
    bl_min = f"{min(lows.values()):.3f}" if lows else "0"
    md = ["## Pins", "",
          "vicra_macro is the drawn analog macro, whose SPICE top is cells/vicra_macro.spice. "
          "Its logic pins connect to vicra_ctrl by name, and every logic input drives an input "
          "inverter of the macro. VDD in the level columns is the macro's supply. The word lines "
          "of the data columns, V_CG and V_CGP belong to the memory array and are not pins of "
          "the macro.", ""]
    rows = [[cell.replace("{bl_min}", bl_min) for cell in row] for row in MACRO_PINS]
    md += table(["Pin", "Direction", "Min (V)", "Max (V)", "Description"], rows)
    if lows:
        md += ["", f"The least of BL0 to BL7 is the lowest bit line over the byte run at the "
               f"corners of this run ({words(sorted(lows))}, byte bench, {context['byte_mark']}). "
               "The limit is -0.3 V."]
    md += ["", "vicra is the SystemVerilog top, rtl/vicra.sv. It contains vicra_ctrl and "
           "vicra_macro, whose behavioural view is the real-number model, so its pins are the "
           "controller's and the model's stand-in for the bit lines.", ""]
    md += table(["Pin", "Direction", "Min (V)", "Max (V)", "Description"], TOP_PINS)
    return md + [""]


def corner_table(context):
    main = context["main"]
    md = ["## Corners", "",
          "Every bench runs at the five corners of the specification. R and C are the kit's "
          "resistor and MIM capacitor corners.", ""]
    md += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "R and C", "Used for"],
                [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                  corner.get("cap", corner.get("res", "typical")), CORNER_USE.get(name, "")]
                 for name, corner in main.corner_setup.items()])
    return md + [""]


def modes(context):
    md = ["## Modes", "",
          "RATE[1:0] gives the controller the clock period, so that the hold test of a "
          "calibration lasts one 8 us window at every rate. RATE = 3 acts as 0. PD and CAL are "
          "sampled on the CLK rise and take effect at the first rise at which no read is taken "
          "into the macro, which is the rise that ends any read in flight. That read's DOUT is "
          "updated at the following fall.", ""]
    md += table(["Mode", "Entry", "Behaviour"], MODES)
    return md + [""]


def timing(context):
    main, budget, found = context["main"], context["budget"], context["calibrations"]
    late, early = budget
    flow = main.only_corner("flow")
    setup_slack = main.row("flow_setup", flow)
    hold_slack = main.row("flow_hold", flow)
    dout = [main.figure("flow", flow, "dout_delay_min_ns"), main.figure("flow", flow, "dout_delay_max_ns")]
    done = [main.figure("flow", flow, "cal_done_delay_min_ns"),
            main.figure("flow", flow, "cal_done_delay_max_ns")]
    logic = main.only_corner("logic")
    # older runs of the logic bench do not print the reset pulse
    reset = main.figures("logic", logic).get("reset_low_min_ns")
    crossing = context["crossing"]
    rp_min = context["timing_run"].corner_figures("timing", "rp_rise_min_ns")
    earliest = [(value, f"{corner}, timing bench") for corner, value in rp_min.items()]
    if crossing is not None:
        earliest.append((crossing[0], f"{crossing[1]}, crossings record"))
    setup = min(earliest) if earliest else None
    en_fall = [t["en_max"] * 1e9 for t in context["byte_timing"].values()]
    init_rise = context["timing_run"].corner_figures("timing", "init_rise_max_ns")
    routed = "routed, the flow's input budget"
    rows = [
        ["RD, RATE, PD and CAL setup to the CLK rise, 1 MHz", f"{(1 - late) * 1000:g}", "", "ns",
         routed],
        ["The same, 4 MHz", f"{(1 - late) * 250:g}", "", "ns", routed],
        ["RD, RATE, PD and CAL hold after the CLK rise", f"{early:g}", "", "ns", routed],
        ["Word line valid after the CLK rise that starts the read", "",
         number(setup and setup[0], ".1f"), "ns",
         f"{context['timing_mark']}, earliest RP rise" + (f", {setup[1]}" if setup else "")],
        ["Word line held after the CLK rise that ends the read", number(max(en_fall) if en_fall else None, ".2f"),
         "", "ns", f"{context['byte_mark']}, latest EN fall, byte bench"],
        ["The same, at no extra charge", number(max(init_rise.values()) if init_rise else None, ".1f"),
         "", "ns", f"{context['timing_mark']}, latest INIT rise, timing bench"],
        ["DOUT valid after the CLK fall that follows the read", number(dout[0], ".2f"),
         number(dout[1], ".2f"), "ns", "routed, the flow's fast and slow Liberty corners"],
        ["CAL_DONE valid after the CLK rise", number(done[0], ".2f"), number(done[1], ".2f"), "ns",
         "routed, the flow's fast and slow Liberty corners"],
        ["RST_N low pulse", number(reset, ".0f"), "", "ns",
         "model, the shortest pulse that the logic bench applies and checks"],
    ]
    for start, label in (("release", "reset release"), ("CAL rise", "the CAL rise"),
                         ("PD fall", "PD's fall")):
        for code, rate, period in RATES:
            entry = found.get((start, code))
            if entry is None:
                rows.append([f"Calibration after {label}, {rate}", NOT_IN_RUN, NOT_IN_RUN, "us",
                             "model, logic bench"])
                continue
            low, high, scenarios = entry
            note = "model, logic bench"
            highest = f"{high * period:.4g}"
            if scenarios == ["nominal"]:
                note += ", run only where code 0 passes"
                highest = "-"
            rows.append([f"Calibration after {label}, {rate}", f"{low * period:.4g}", highest,
                         "us", note])
    md = ["## Timing", "",
          "A read requested by RD high at CLK rise k runs in the cycle from rise k+1 to rise "
          "k+2, and DOUT takes the word at the fall after rise k+2, so the microcontroller reads "
          "it at rise k+3. The word line must be valid before the earliest RP rise after rise k+1 "
          "and held until EN has fallen after rise k+2. A word line held until INIT has risen "
          "costs no extra charge. RST_N clears the controller at once, and its release passes "
          "two synchroniser stages, so it has no setup or hold to CLK.", ""]
    md += table(["Parameter", "Min", "Max", "Unit", "Source"], rows)
    md += ["", f"RD, RATE, PD and CAL come from registers of the microcontroller on the same "
           f"clock. The flow times the controller with these inputs arriving up to "
           f"{late:.0%} of the period after the rise and at least {early:g} ns after it, at "
           "periods of 1 us and 250 ns, and meets that budget with a worst setup slack of "
           f"{number(setup_slack, '.1f')} ns and a worst hold slack of "
           f"{number(hold_slack, '.3f')} ns over every path. It does not time the 8 us period. A calibration runs "
           "from the first code when code 0 passes, the lower figure, and through every code "
           "when none passes, the higher one. Its count from PD's fall takes in the wake-up "
           "wait of twelve hold windows. On the transistors a calibration after the release "
           f"takes {words(sorted({number(v, 'int') for v in main.row_values('cal_cycles').values()}))} "
           "cycles at 1 MHz at every corner (cal bench).", ""]
    return md


def electrical(context):
    main, drawn = context["main"], context["drawn"]
    corners = main.corners
    rows = []
    for run in [main] + [run for run in drawn.values() if run is not None]:
        for row, spec in run.spec.items():
            if run.bench_of(row) in ("logic", "flow"):
                continue
            rows.append(corner_status_row(run, row, corners))
    md = ["## Electrical characteristics", "",
          "Every row of the sign-off at each corner. A limit is the specification's unless it is "
          "marked as the project's budget. A row taken at its own supply or period shows it in "
          "its name and its value under tt, and the '1' margin shows the worst of its mismatch "
          "samples under ss_cold. 'not run' marks a corner at which the row is not asked for. The "
          "status words are the sign-off's, explained under Sign-off.", ""]
    md += table(["Parameter", "Limit", "Unit", "Netlist"] + corners + ["Status"], rows)
    missing = [config for config, run in drawn.items() if run is None]
    if missing:
        md += ["", "The rows of the drawn " + words([DRAWN_NAMES[c] for c in missing])
               + f" alone (signoff/{'.toml, signoff/'.join(missing)}.toml) were not run in this run."]
    return md + [""]


def corner_status_row(run, row, corners):
    spec = run.spec[row]
    found = run.row_values(row)
    by_corner = {}
    for where, value in found.items():
        corner = where.split()[0]
        by_corner.setdefault(corner, []).append(value)
    worst = max if "max" in spec else min
    style = ".3g"
    cells = []
    for corner in corners:
        values = by_corner.get(corner)
        if values:
            cells.append(number(worst(values), style))
        else:
            cells.append(NOT_RUN if corner not in run.row_corners(row) else NOT_IN_RUN)
    label = ROW_LABELS.get(row) or spec.get("about", row)
    label = label[0].upper() + label[1:]
    if row in SOLVER_NAMED:
        label += f", {run.solver(run.bench_of(row)) or NOT_IN_RUN}"
    limit = limit_text(spec)
    if run.limit_owner(row) == "project":
        limit += ", the project's budget"
    return ([f"{label} ({row})", limit, spec.get("unit", ""),
             ROW_MARKS.get(row) or run.mark(row) or NOT_IN_RUN] + cells
            + [status(list(found.values()), spec.get("min"), spec.get("max"),
                      run.signoff_word(row) == "schematic", spec.get("stretch", False))])


def power_down(context):
    main, header = context["main"], context["header"]
    pd_mark = main.bench_mark("pd")
    idle = main.corner_figures("model", "i_static_na")
    pd = main.corner_figures("pd", "i_pd_na")
    pd_rows = {"tt": "pd_current_typ", "ff_hot": "pd_current_hot"}
    pd_status = [status([main.row(row, corner)], high=main.spec[row]["max"],
                        schematic=main.signoff_word(row) == "schematic")
                 for corner, row in pd_rows.items()]
    rows = [
        log_row(main, "Standby, idle between reads with IREF on", NO_LIMIT, "nA",
                model_mark(main), "model", "i_static_na", ".3g") + ["-"],
        log_row(main, "Power-down, clock stopped, IREF off",
                f"{limit_text(main.spec['pd_current_typ'])} at tt, "
                f"{limit_text(main.spec['pd_current_hot'])} at ff_hot", "nA", pd_mark, "pd",
                "i_pd_na", ".3g") + [" and ".join(sorted(set(pd_status)))],
        log_row(main, "PBIAS settled after PD falls, a DAC unit within 1%", NO_LIMIT, "us",
                pd_mark, "pd", "pbias_settle_us", ".3g") + ["-"],
    ]
    md = ["## Standby and power-down current", "",
          "The whole macro's supply current, IREF's 20 nA included while it flows. The standby "
          "figure is the model bench's idle run of the whole macro between read edges. In "
          "power-down the clock stops low after its last two rises and IREF stops, and the "
          "current is taken once the DAC drains that the pull-up lifts above VDD have relaxed.",
          ""]
    md += table(header + ["Status"], rows)
    if idle and pd:
        md += ["", f"At tt the macro draws {number(idle.get('tt'), '.3g')} nA idle, most of it "
               f"IREF's, and {number(pd.get('tt'), '.3g')} nA in power-down, most of it the "
               "slices' own leakage, which PBIAS does not set."]
    return md + [""]


def area(context):
    drawn, footprint = context["drawn"], context["footprint"]
    rows = []
    for config, name in (("vicra_sa", "data slice vicra_sa"), ("vicra_core", "core vicra_core"),
                         ("vicra_timing", "timing block vicra_timing")):
        run = drawn.get(config)
        if run is None:
            rows.append([name.capitalize(), "not run in this run", "not run in this run",
                         f"signoff/{config}.toml"])
            continue
        figures = run.report.get("figures", {})
        size = figures.get(f"{config}.area_um2")
        wire = figures.get(f"{config}.wiring_fF")
        if size is None or wire is None:
            run.missing("layout", f"{run.folder}/report.json has no figure {config}.area_um2 "
                        f"or {config}.wiring_fF")
        rows.append([name.capitalize(), number(size, ".2f"), number(wire, ".1f"),
                     f"signoff/{config}.toml"])
    if footprint is None:
        macro = ["Macro vicra_macro", "not drawn in this tree", "-",
                 "build/layout/vicra_macro.gds is not there"]
        sentence = ("The macro vicra_macro is not drawn in the tree that this datasheet was made "
                    "from, so its footprint is not given.")
    else:
        width, height, source = footprint
        # the core's configuration checks the macro and reports its wiring
        core = drawn.get("vicra_core")
        wire = core.report.get("figures", {}).get("vicra_macro.wiring_fF") if core else None
        macro = ["Macro vicra_macro", f"{width * height:.1f}", number(wire, ".1f") if wire else "-",
                 source + (", wiring from signoff/vicra_core.toml" if wire else "")]
        sentence = (f"The macro vicra_macro is {width:.2f} x {height:.2f} um, from {source} that "
                    "`make layout` drew in the tree this datasheet was made from. The timing "
                    "block is placed west of the core, and its pins are labelled on metal.")
    md = ["## Area and footprint", "",
          "Areas and wiring capacitance come from the report of each block's own sign-off run, "
          f"which Magic's extraction gives. {sentence}", ""]
    md += table(["Block", "Area (um2)", "Wiring capacitance (fF)", "Source"], rows + [macro])
    md += ["", f"![vicra_sa layout]({os.path.relpath(LAYOUT_PICTURE, context['out'])})", ""]
    if not LAYOUT_PICTURE.is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing")
    if footprint is not None:
        if not MACRO_PICTURE.is_file():
            raise DatasheetError(f"{MACRO_PICTURE} is missing; make macro-png draws it")
        md += [f"![vicra_macro layout]({os.path.relpath(MACRO_PICTURE, context['out'])})", ""]
    return md


def read_current(context):
    main, found, plots = context["main"], context["corner_currents"], context["plots"]
    md = ["## Read current", "",
          "The specification limits the current per bit to 2 uA reading '0' at 1.8 V and 1 MHz, "
          "and asks for at most 1 uA at 1.5 V and 640 kHz as a stretch row. The project's charge "
          "budget holds the same two points to 0.28 uA and 0.15 uA at tt. The model bench reads "
          "00 and FF at 4 MHz, 1 MHz and the slow period, on the transistors and on the "
          "real-number model with the same schedule, and sets the specification's equation "
          "I_R = I_ref + VDD·C_R/T beside them.", ""]
    if "corners" in context["drawn_plots"]:
        md += [f"![Current per bit against read period, every corner]({plots['corners']})", "",
               f"*Current per bit against the read period at the corners of this run, "
               f"transistors ({model_mark(main)}), model and equation (model bench). The marker "
               "is the value at tt and the bar spans the corners.*", ""]
    else:
        md += [f"The model bench's currents are {NOT_IN_RUN}.", ""]
    return md


def deliverables(context):
    drawn, footprint = context["drawn"], context["footprint"]
    layout = Path(context["args"].layout)

    def present(path, made):
        return made if path.is_file() else f"{made}, not in this tree"

    rows = [
        ["SPICE top", "vicra_macro with the datasheet's pins", "cells/vicra_macro.spice",
         "hand-written, in the tree"],
        ["SPICE blocks", "every block, the replica slice and the byte", "cells/", "hand-written, in the tree"],
        ["SystemVerilog top", "vicra: vicra_ctrl and the macro's model", "rtl/vicra.sv",
         "in the tree, linted by Verilator and Icarus in `make build`"],
        ["Controller RTL", "vicra_ctrl", "rtl/vicra_ctrl.sv", "in the tree"],
        ["Controller, placed and routed", "vicra_ctrl", "build/flow", "`make flow`"],
        ["Real-number model", "vicra_macro", "model/vicra_macro.sv", "in the tree"],
    ]
    for cell in ("vicra_sa", "vicra_core", "vicra_timing", "vicra_macro"):
        path = layout / f"{cell}.gds"
        rows.append(["GDS", cell, f"build/layout/{cell}.gds", present(path, "`make layout`")])
    rows.append(["LEF abstract", "vicra_macro", "build/layout/vicra_macro.lef",
                 present(layout / "vicra_macro.lef", "`make layout`, written by Magic")])
    for config in ("vicra_sa", "vicra_core", "vicra_timing"):
        state = ("`signoff extract` in `signoff run`" if drawn.get(config) is not None
                 else "`signoff extract` in `signoff run`, not run in this run")
        rows.append(["Extracted netlist, capacitance only", config,
                     f"build/extracted/{config}.spice", state])
    md = ["## Deliverables", "",
          "No GDS, LEF or extracted netlist is kept in the repository. Each is made from the "
          "sources by the command in the last column.", ""]
    md += table(["View", "Contents", "File", "Made by"], rows)
    return md + [""]


def sign_off(context):
    main, drawn = context["main"], context["drawn"]
    cells = {bench: main.cells(bench) for bench in ("byte", "current", "margin", "model", "cal", "pd")}
    schematic = sorted({cell for found in cells.values() if found for cell in found[1]})
    extracted = sorted({cell for found in cells.values() if found for cell in found[0]})
    text = ("The sign-off marks a row 'met on the schematic' while any block of its bench is "
            "still simulated from its schematic, and 'met' once every block of the bench is "
            "drawn and simulated from its extraction. In this run "
            + (f"{words(extracted)} {'is' if len(extracted) == 1 else 'are'} extracted and "
               if extracted else "no block is extracted and ")
            + (f"{words(schematic)} {'stays' if len(schematic) == 1 else 'stay'} schematic in the "
               "benches of the macro, so the rows of those benches carry that label. " if schematic
               else "no block of the macro stays schematic. ")
            + "The data columns and the replica column's cells belong to the memory array, so "
            "they are bench models with their junctions and wire loads in every run and are not "
            "blocks of the IP.")
    md = ["## Sign-off", "", text, "", "The Netlist column says how each figure was simulated:", "",
          NETLIST_TABLE, ""]
    for config, run in [("vicra", main)] + list(drawn.items()):
        if run is None:
            md += [f"`signoff run signoff/{config}.toml` was not run in this run."]
        elif run.verdict is None:
            md += [f"`signoff run signoff/{config}.toml`: no report in this run."]
        else:
            md += [f"`signoff run signoff/{config}.toml` ended with SIGNOFF {run.verdict}."]
    items = [(f"{run.config}:{name}", reason)
             for run in [main] + [r for r in drawn.values() if r is not None]
             for name, reason in run.open_items()]
    if items:
        md += ["", "Open items of the run:", ""]
        md += table(["Item", "Reason"], [[name, reason] for name, reason in items])
    return md + [""]


def read_cycle(context):
    main, plots, read = context["main"], context["plots"], context["read"]
    corners, by_corner = main.corners, context["byte_timing"]
    timing_rows = read_timing_rows(context)
    md = ["## Read cycle", "",
          "The read cycle's own timing, from which the word line's setup and hold under Timing "
          "are taken. INIT resets the bit lines after the CLK rise that starts the read, and RP "
          "then couples them up. A word line that changes after EN's fall but before INIT rises "
          "lets an erased cell of the new row empty a '1' while RP is still high, and the RP "
          "driver refills C_R from VDD. Q holds from EN's fall until EN rises again after the "
          "capture fall, when a read strobed in the next cycle opens the latch. Min and max are "
          "taken over the corners of this run, and the timing bench's figures over both "
          "channels. 'met on the schematic' for a design target is this datasheet's reading of "
          "the timing bench against it, which the sign-off does not judge.", ""]
    md += table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source"], timing_rows)
    md += ["", "RP's rise and EN's fall in the byte bench, over every read of its schedule:", ""]
    md += table(["Figure", "Unit"] + corners, [
        ["RP rise after CLK rise k+1, earliest", "ns"]
        + [number(scaled(by_corner.get(c, {}).get("rp_min"), 1e9), ".1f") for c in corners],
        ["RP rise after CLK rise k+1, latest", "ns"]
        + [number(scaled(by_corner.get(c, {}).get("rp_max"), 1e9), ".1f") for c in corners],
        ["EN fall after CLK rise k+2, latest", "ns"]
        + [number(scaled(by_corner.get(c, {}).get("en_max"), 1e9), ".2f") for c in corners],
    ])
    md += ["", f"![Bit lines, EN and Q of the first A5 read]({plots['read']})", "",
           f"*First A5 read at 1 MHz at tt (byte bench, {context['byte_mark']}). Bit {read['one']} "
           f"reads '1' and bit {read['zero']} reads '0'. RP rises {read['rp'] * 1e9:.1f} ns after "
           f"the CLK rise, and EN falls {read['decision'] * 1e9:.2f} ns after the rise that ends "
           f"the read. At that decision BL{read['one']} is at {share(read['one_level'])} VDD and "
           f"BL{read['zero']} at {share(read['zero_level'])} VDD.*", ""]
    return md


def bit_line_figures(context):
    main, header, plots = context["main"], context["header"], context["plots"]
    byte_mark, cal_mark, timing_mark = (context["byte_mark"], context["cal_mark"],
                                        context["timing_mark"])
    margins = context["margins"]
    worst_margin = min(margins.values()) if margins else None
    margin_solver = main.solver("margin") or NOT_IN_RUN
    slow_period = main.figure("model", "tt", "slow_period_us")
    slow_label = (f"the slow period ({slow_period:g} us)" if slow_period is not None
                  else "the slow period")

    def errors(corner):
        if corner not in main.row_corners("read_errors"):
            return NOT_RUN
        fast = main.figure("byte", corner, "read_errors_1mhz")
        quick = main.figure("byte", corner, "read_errors_4mhz")
        slow = main.figure("byte", corner, "read_errors_125khz")
        if fast is None and quick is None and slow is None:
            return NOT_IN_RUN
        return f"{number(fast, 'int')} / {number(quick, 'int')} / {number(slow, 'int')}"

    levels = [
        ["Read errors, A5 5A FF 00 at 1 MHz / 4 MHz / 125 kHz", limit_text(main.spec["read_errors"]),
         "bits", main.mark("read_errors") or NOT_IN_RUN] + [errors(corner) for corner in main.corners],
        log_row(main, "Lowest '1' at the decision", NO_LIMIT, "VDD", byte_mark, "byte",
                "one_decision_min_share", ".3f"),
        log_row(main, "Highest '0' after RP rises", NO_LIMIT, "VDD", byte_mark, "byte",
                "zero_peak_share", ".2f"),
        log_row(main, "Lowest bit line over the byte run", NO_LIMIT, "mV", byte_mark, "byte",
                "bl_min_v", ".0f", 1000),
        log_row(context["timing_run"], "Timing block charge a bit, one read cycle", NO_LIMIT, "fC", timing_mark,
                "timing", "q_bit_fc", ".3g"),
        log_row(main, "C_P, shared lines and timing block per bit", NO_LIMIT, "fF",
                model_mark(main), "model", "c_p_ff", ".3g"),
        log_row(main, "C_R of a data slice, the MIM alone", NO_LIMIT, "fF", "schematic", "cal",
                "c_r_ff", ".4g"),
        log_row(main, "BL to RP coupling of the drawn slice", NO_LIMIT, "fF", cal_mark, "cal",
                "c_r_slice_ff", ".4g"),
        log_row(main, "C_S of a data line", NO_LIMIT, "fF", cal_mark, "cal", "c_s_ff", ".3g"),
        log_row(main, "Coupling over C_S", ">= 2.2 at the low MIM corner, design target",
                "ratio", cal_mark, "cal", "c_r_over_c_s", ".3g"),
        log_row(main, "V_start on a data line", NO_LIMIT, "VDD", cal_mark, "cal",
                "v_start_data_share", ".3f"),
    ]
    md = ["## Bit line and charge", "",
          "Figures of the bit lines and of a read's charge by corner, with no limit of their own "
          "unless one is given. A '0' that its erased cell discharges while RP is still rising "
          "never reaches the sensing level of 0.35 VDD, and is counted as sensed at once (0 ns). "
          "The lowest '1' is the level of a '1' line when EN falls. C_R is the smallest square "
          "cap_mim_m3_1 with C_R at least 2.2 C_S at the low MIM corner, and the replica slice "
          "keeps a larger C_R of its own, so that BLR starts well above its trip.", ""]
    md += table(header, levels)
    if "margin" in context["drawn_plots"]:
        md += ["", f"![Margin of the mismatch samples]({plots['margin']})", "",
               f"*'1' margin above the trip of each of the {len(margins)} mismatch samples at "
               f"ss_cold (margin bench, {main.mark('one_margin')}, {margin_solver}), against the "
               f"specification's limit of {main.spec['one_margin']['min']:g} mV. The worst is "
               f"{worst_margin:.0f} mV. The margin is taken from each slice's own sensing "
               "inverter while a probe ramps the bit line up through the trip, so it errs low.*"]
    labels = (("00_1mhz", "00 at 1 MHz"), ("ff_1mhz", "FF at 1 MHz"),
              ("00_4mhz", "00 at 4 MHz"), ("ff_4mhz", "FF at 4 MHz"),
              ("00_slow", f"00 at {slow_label}"), ("ff_slow", f"FF at {slow_label}"))
    current_rows = []
    for key, label in labels:
        current_rows.append(log_row(main, f"Current per bit, {label}, transistors", NO_LIMIT, "uA",
                                    model_mark(main), "model", f"i_{key}_tr_ua", ".3f"))
        current_rows.append(log_row(main, f"Current per bit, {label}, model", NO_LIMIT, "uA",
                                    "model", "model", f"i_{key}_model_ua", ".3f"))
    for key, label in (("1mhz", "1 MHz"), ("4mhz", "4 MHz"), ("slow", slow_label)):
        current_rows.append(log_row(main, f"I_ref + VDD C_R / T at {label}", NO_LIMIT, "uA",
                                    "equation", "model", f"i_eq_{key}_ua", ".3f"))
    md += ["", "The model bench's currents per bit, plotted under Read current:", ""]
    md += table(header, current_rows)
    return md + [""]


def calibration(context):
    main, header, plots, known = (context["main"], context["header"], context["plots"],
                                  context["known"])
    cal_mark = context["cal_mark"]
    md = ["## Calibration", "", f"![BLR and TRIM during calibration]({plots['calibration']})", ""]
    if known is not None:
        md += ["*Left: the replica line and the trim code from reset release to CAL_DONE at tt "
               f"(cal bench, {cal_mark}). Right: the known-answer case, where the replica column "
               "leaks about 100 nA (schematic slice with estimated wire, tt).*", ""]
    else:
        md += ["*The replica line and the trim code from reset release to CAL_DONE at tt "
               f"(cal bench, {cal_mark}). The known-answer case is {NOT_IN_RUN}.*", ""]
    rows = [
        log_row(main, "Calibrated code", NO_LIMIT, "code", cal_mark, "cal", "code", "int"),
        log_row(main, "I_ref at the calibrated code", NO_LIMIT, "nA", "schematic", "cal",
                "iref_na", ".3g"),
        log_row(main, "DAC LSB", NO_LIMIT, "nA", "schematic", "cal", "lsb_na", ".3g"),
        log_row(main, "Hold-test resolution", NO_LIMIT, "nA", cal_mark, "cal", "resolution_na",
                ".3g"),
        log_row(main, "Programmed leakage of a data column at BL = VDD", NO_LIMIT, "pA",
                "schematic", "cal", "leak_na", ".3g", 1000),
        log_row(main, "Leakage of the replica column, 24 cells selected", NO_LIMIT, "pA",
                "schematic", "cal", "leak_r_na", ".3g", 1000),
        log_row(main, "Replica leakage over a data column's", NO_LIMIT, "ratio", "schematic",
                "cal", "leak_r_over_leak", ".3g"),
        log_row(main, "BL to RP coupling of the replica slice", NO_LIMIT, "fF", "schematic", "cal",
                "c_r_replica_ff", ".4g"),
        log_row(main, "C_SR, from V_start on BLR", NO_LIMIT, "fF", cal_mark, "cal", "c_sr_ff",
                ".3g"),
        log_row(main, "V_start on the replica line", NO_LIMIT, "VDD", cal_mark, "cal",
                "v_start_blr_share", ".2f"),
        log_row(main, "V_start on BLR above the replica slice's trip", NO_LIMIT, "mV", cal_mark,
                "cal", "blr_start_over_trip_mv", ".0f"),
    ]
    md += table(header, rows)
    if known is not None:
        md += ["",
               "The known-answer case (tests/run_cases.py) raises the replica column's leakage to "
               f"{known['leak']:.1f} nA and a data column's to {known['column']:.1f} nA. With a "
               f"hold-test resolution of {known['resolution']:.1f} nA and an LSB of "
               f"{known['lsb']:.1f} nA the predicted code is {known['predicted']:.0f}, and the "
               f"calibration ended at code {known['code']:.0f}. The leaking data '1' read as "
               f"{known['one']:.0f} at 125 kHz, and as {known['forced']:.0f} with its TRIM forced "
               f"to 0. The case printed '{known['outcome']}'. It was run by `make datasheet` from "
               "the tree the datasheet was made in, not by the sign-off."]
    else:
        md += ["", f"The known-answer case is {NOT_IN_RUN}."]
    return md + [""]


def logic_and_flow(context):
    main = context["main"]
    logic_corner = main.only_corner("logic")
    flow_corner = main.only_corner("flow")
    rows = []
    for label, row, corner, unit, style in (
            ["Logic bench failures", "logic_bench", logic_corner, "checks", "int"],
            ["Unknown outputs after reset", "logic_reset", logic_corner, "outputs", "int"],
            ["Flow violations", "flow_violations", flow_corner, "violations", "int"],
            ["Worst setup slack", "flow_setup", flow_corner, "ns", ".3f"],
            ["Worst hold slack", "flow_hold", flow_corner, "ns", ".3f"]):
        value = main.row(row, corner)
        spec = main.spec[row]
        rows.append([label, limit_text(spec), unit,
                     main.mark(row) or {"logic": "model", "flow": "routed"}[main.bench_of(row)],
                     number(value, style),
                     status([value] if value is not None else [], spec.get("min"), spec.get("max"))])
    md = ["## Logic and flow", "",
          "The logic bench runs the top vicra, the controller's RTL around the real-number "
          "model, in Icarus Verilog. The flow places and routes the controller alone and times it "
          "at its slow and fast corners.", ""]
    md += table(["Figure", "Limit", "Unit", "Netlist", "Value", "Status"], rows)
    periods = []
    for name, label in (("setup_slack", "Setup slack"), ("hold_slack", "Hold slack"),
                        ("q_setup_slack", "Q's setup slack to the CLK fall"),
                        ("q_hold_slack", "Q's hold slack against EN's next rise")):
        periods.append([label] + [number(main.figure("flow", flow_corner, f"{name}_{period}_ns"), ".3f")
                                  for period in ("1us", "250ns")])
    md += ["", "The routed controller is timed at a 1 us and a 250 ns clock period, with the "
           "microcontroller's and the macro's budgets scaled to the period. Worst over the slow "
           "and fast corners, in ns:", ""]
    md += table(["Slack", "1 us", "250 ns"], periods)
    scenarios = []
    for line in main.log_lines("logic", logic_corner, "command.log") or []:
        match = re.match(r"logic_tb: scenario (\w+) checks (\d+) failures (\d+) unknown_outputs (\d+)",
                         line)
        if match:
            scenarios.append(list(match.groups()))
    if scenarios:
        md += ["", "Logic bench scenarios:", ""]
        md += table(["Scenario", "Checks", "Failures", "Unknown outputs"], scenarios)
    else:
        main.missing("logic", "no scenario line in "
                     f"{main.bench_folder('logic', logic_corner)}/command.log")
        md += ["", f"Logic bench scenarios: {NOT_IN_RUN}."]
    return md + [""]


def sweeps(context):
    plots, supply, commits = context["plots"], context["supply"], context["commits"]
    ok_supply = [point for point in supply if point[3] == "ok" and point[1] == 0 and point[2] == 0]
    failing = [point for point in supply if point not in ok_supply]
    md = ["## Supply and read period, release 1", "",
          "The supply sweep of the byte and the two current plots below come from "
          "doc/sweep_vdd.csv, which `make sweep-vdd` writes with its record doc/sweep_vdd.rst "
          f"(the file names its generator as '{context['generator']}'). They were run on "
          f"release 1's circuit, at commit{'s' if len(commits) > 1 else ''} {words(commits)}, "
          "and are not rerun in this release. Release 1 had the 125 fF C_R in every slice and "
          "its own timing block, so these figures do not describe the present circuit. They are "
          "not part of the sign-off run.", ""]
    md += table(["VDD (V)", "Read errors, 1 MHz", "Read errors, 125 kHz", "Status"],
                [[f"{v:g}", number(fast, "int"), number(slow, "int"), state]
                 for v, fast, slow, state in supply])
    if ok_supply:
        sentence = (f"Release 1's byte read without error down to "
                    f"{min(p[0] for p in ok_supply):g} V at tt")
        sentence += (f", and its first failing point was {max(p[0] for p in failing):g} V."
                     if failing else ", the lowest supply of the sweep.")
        md += ["", sentence]
    md += ["", f"![Current per bit against read period]({plots['period']})", "",
           "*Release 1: current per bit against the read period at 1.8 V, tt, transistors and "
           "model for 00 and FF, and the specification's equation.*", "",
           f"![Current per bit against VDD]({plots['vdd']})", "",
           "*Release 1: the same against VDD at read periods of 1 us and 8 us.*"]
    return md


def read_timing_rows(context):
    main, by_corner = context["main"], context["byte_timing"]
    timing_mark, byte_mark = context["timing_mark"], context["byte_mark"]

    def over(name):
        return context["timing_run"].corner_figures("timing", name)

    def cells(found, style=".1f"):
        return spread(found, style)

    rp_min, rp_max = over("rp_rise_min_ns"), over("rp_rise_max_ns")
    init, init_replica = over("init_width_ns"), over("init_width_replica_ns")
    after = over("rp_after_init_ns")
    timing_run = context["timing_run"]
    gap = timing_run.row_values("en_init_gap")
    en_fall = {corner: t["en_max"] * 1e9 for corner, t in by_corner.items()}
    en_fall_min = {corner: t["en_min"] * 1e9 for corner, t in by_corner.items()}

    en_rise = over("en_rise_min_ns")
    flow = main.only_corner("flow")
    q_hold = main.figure("flow", flow, "q_hold_slack_ns")

    def low_status(found, low):
        return status(list(found.values()), low=low, schematic=True) if found else NOT_IN_RUN

    rows = [
        ["Extra charge a bit of a 1-to-0 row change before INIT rises",
         *spread(main.corner_figures("model", "row_change_fc"), ".1f"), "fC", NO_LIMIT, "-",
         f"{model_mark(main)}, the model's charge for the bench's word-line change 5 to 6 ns after CLK rise k+2"],
        ["RP rise after CLK rise k+1", cells(rp_min)[0], cells(rp_min)[1], cells(rp_max)[2], "ns",
         NO_LIMIT, "-", f"{timing_mark}, timing bench, both channels"],
        ["EN fall after CLK rise k+2", spread(en_fall_min, ".2f")[0],
         spread(en_fall, ".2f")[1], spread(en_fall, ".2f")[2], "ns", NO_LIMIT, "-",
         f"{byte_mark}, byte bench, every read"],
        ["EN fall to INIT rise", *spread(gap, ".2f"), "ns",
         limit_text(timing_run.spec["en_init_gap"]) + ", the project's row",
         status(list(gap.values()), low=timing_run.spec["en_init_gap"]["min"],
                schematic=timing_run.signoff_word("en_init_gap") == "schematic"),
         f"{timing_run.mark('en_init_gap') or NOT_IN_RUN}, timing bench, both channels"],
        ["INIT pulse, data channel", *cells(init), "ns", "20 to 60 ns, design target",
         status(list(init.values()), 20, 60, True) if init else NOT_IN_RUN,
         f"{timing_mark}, timing bench"],
        ["INIT pulse, replica channel", *cells(init_replica), "ns", "20 to 60 ns, design target",
         status(list(init_replica.values()), 20, 60, True) if init_replica else NOT_IN_RUN,
         f"{timing_mark}, timing bench"],
        ["RP rise after INIT falls", *cells(after, ".2f"), "ns", ">= 2 ns, design target",
         low_status(after, 2), f"{timing_mark}, timing bench, both channels"],
        ["Q held after the CLK fall that follows rise k+2", spread(en_rise, ".2f")[0],
         spread(en_rise, ".2f")[1], spread(en_rise, ".2f")[2], "ns",
         "until EN rises again, timed by the flow",
         status([q_hold], low=0) if q_hold is not None else NOT_IN_RUN,
         f"{timing_mark}, timing bench, EN rise after a strobed CLK fall, both channels; "
         f"Q's hold slack {number(q_hold, '.2f')} ns in the routed netlist at the fast corner"],
    ]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="the run the datasheet is made from, e.g. 'CI run of commit abc1234'")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder holding the sign-off runs of every configuration")
    parser.add_argument("--sweep", default=str(ROOT / "doc" / "sweep_vdd.csv"))
    parser.add_argument("--crossings", default=str(CROSSINGS))
    parser.add_argument("--constraints", default=str(CONSTRAINTS),
                        help="the flow's constraints, for the microcontroller's input budget")
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"),
                        help="folder of the GDS and LEF that make layout writes")
    parser.add_argument("--cases", default=str(ROOT / "build" / "datasheet" / "cases"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--allow-missing", action="store_true",
                        help="while developing only: a bench, corner or report that is not in "
                             "the run is left out and noted, not an error")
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
