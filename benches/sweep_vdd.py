#!/usr/bin/env python3
"""Supply and read-period sweeps at tt on the extracted slice: the first failing
supply of the byte at each rate, and the current per bit of the transistors,
the model and the specification's equation against VDD and the read period.
Writes doc/sweep_vdd.csv and doc/sweep_vdd.rst."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/vicra.toml"
CORNER = "tt"

BYTE_START = 1.50
BYTE_STEP = 0.05
BYTE_FLOOR = 0.60
FAILS_WANTED = 2
CURRENT_VDDS = [1.0, 1.2, 1.5, 1.8, 1.98]
CURRENT_PERIODS_US = [1.0, 1.5625, 2.0, 4.0, 8.0]
NOMINAL_VDD = 1.8
PATTERNS = ["00", "ff"]
COLUMNS = ["sweep", "vdd", "period_us", "pattern", "transistor_ua", "model_ua", "equation_ua",
           "read_errors_1mhz", "read_errors_125khz", "status", "run"]


def simulate(bench, at, folder):
    """One signoff sim run; returns (figures, failure text or None). The figures
    are read from the bench's own output in the run folder, because signoff's
    summary line shortens long lists."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(folder)]
    for item in at:
        command += ["--at", item]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sweep.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    outputs = sorted(Path(folder).glob(f"spec/{bench}/*/post.log")) \
        + sorted(Path(folder).glob(f"spec/{bench}/*/command.log"))
    figures = {}
    for path in outputs:
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {CORNER}")]
    if not figures or not summary or ": " not in summary[0] or "exited" in summary[0]:
        tail = summary or [line for line in (result.stdout + result.stderr).splitlines() if line.strip()][-3:]
        return {}, "no figures: " + " | ".join(tail)
    return figures, None


def byte_point(vdd, work):
    figures, failure = simulate("byte", [f"vdd={vdd:.2f}"], work / f"byte_{vdd:.2f}")
    row = {"sweep": "byte", "vdd": f"{vdd:.2f}", "period_us": "", "pattern": "",
           "transistor_ua": "", "model_ua": "", "equation_ua": ""}
    if failure:
        row.update(read_errors_1mhz="", read_errors_125khz="", status=failure)
        return row
    missing = [name for name in ("read_errors_1mhz", "read_errors_125khz") if name not in figures]
    if missing:
        row.update(read_errors_1mhz="", read_errors_125khz="", status="not printed: " + ", ".join(missing))
        return row
    row.update(read_errors_1mhz=int(figures["read_errors_1mhz"]),
               read_errors_125khz=int(figures["read_errors_125khz"]), status="ok")
    return row


def fails(row, rate):
    value = row[f"read_errors_{rate}"]
    return value == "" or value > 0


def byte_sweep(work, jobs, start=BYTE_START, rows=()):
    """Down from 1.5 V in 0.05 V steps until two points fail at each rate,
    a batch of points at a time."""
    rows = list(rows)
    vdd = start
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while vdd > BYTE_FLOOR:
            batch = [round(vdd - k * BYTE_STEP, 2) for k in range(jobs)]
            batch = [v for v in batch if v > BYTE_FLOOR]
            rows += list(pool.map(lambda v: byte_point(v, work), batch))
            vdd = round(batch[-1] - BYTE_STEP, 2)
            if all(sum(fails(row, rate) for row in rows) >= FAILS_WANTED for rate in ("1mhz", "125khz")):
                break
    return rows


def current_point(sweep, vdd, period_us, work):
    """Model bench at one supply and slow read period: 00 and FF at 1 MHz and at the slow period."""
    figures, failure = simulate("model", [f"vdd={vdd:.2f}", f"tslow={period_us}u"],
                                work / f"model_{vdd:.2f}_{period_us}")
    rows = []
    rates = [("1mhz", 1.0), ("slow", period_us)] if sweep == "vdd" else [("slow", period_us)]
    for rate, period in rates:
        for pattern in PATTERNS:
            row = {"sweep": sweep, "vdd": f"{vdd:.2f}", "period_us": period, "pattern": pattern,
                   "read_errors_1mhz": "", "read_errors_125khz": ""}
            names = [f"i_{pattern}_{rate}_tr_ua", f"i_{pattern}_{rate}_model_ua", f"i_eq_{rate}_ua"]
            if failure or any(name not in figures for name in names):
                row.update(transistor_ua="", model_ua="", equation_ua="",
                           status=failure or "not printed: " + ", ".join(n for n in names if n not in figures))
            else:
                row.update(transistor_ua=f"{figures[names[0]]:.4g}", model_ua=f"{figures[names[1]]:.4g}",
                           equation_ua=f"{figures[names[2]]:.4g}", status="ok")
            rows.append(row)
    return rows


def current_sweeps(work, jobs):
    points = [("vdd", vdd, 8.0) for vdd in CURRENT_VDDS]
    # 1 us and 8 us come from the nominal point of the supply sweep, whose 1 MHz
    # window follows a read of the same word
    points += [("period", NOMINAL_VDD, period) for period in CURRENT_PERIODS_US if period not in (1.0, 8.0)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda point: current_point(*point, work), points))
    rows = [row for group in results for row in group]
    rows += [dict(row, sweep="period") for row in rows
             if row["sweep"] == "vdd" and row["vdd"] == f"{NOMINAL_VDD:.2f}"]
    return rows


def first_failing(rows, rate):
    for row in sorted((r for r in rows if r["sweep"] == "byte"), key=lambda r: -float(r["vdd"])):
        if fails(row, rate):
            return row["vdd"]
    return None


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by benches/sweep_vdd.py (make sweep-vdd); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(line, widths)) for line in body]
    return "\n".join(lines + [rule])


def write_rst(rows, path):
    byte = sorted((r for r in rows if r["sweep"] == "byte"), key=lambda r: -float(r["vdd"]))
    text = ["Supply and read-period sweeps", "=============================", "",
            "Made by ``make sweep-vdd`` (benches/sweep_vdd.py) at tt on the extracted slice. "
            "Each point is one ``signoff sim signoff/vicra.toml BENCH --corner tt --at ...`` run, "
            "and its log is in build/sweep. The data are in doc/sweep_vdd.csv, whose last column "
            f"names the run of each point ({', '.join(sorted({r['run'] for r in rows}))}).", "",
            "First failing supply", "--------------------", "",
            "The byte bench reads A5, 5A, FF and 00 after calibration, at 1 MHz and at 125 kHz, "
            "from 1.5 V down in 0.05 V steps until two points fail at each rate.", ""]
    for rate, label in (("1mhz", "1 MHz"), ("125khz", "125 kHz")):
        vdd = first_failing(byte, rate)
        text.append(f"- {label}: " + (f"first failing supply {vdd} V." if vdd else
                                      "no failing supply down to the last point run."))
    text += ["", table(["VDD (V)", "errors at 1 MHz", "errors at 125 kHz", "run"],
                       [[r["vdd"], r["read_errors_1mhz"], r["read_errors_125khz"], r["status"]]
                        for r in byte]), ""]
    for sweep, title, lead in (
            ("vdd", "Current against supply",
             "Current per bit reading 00 and FF at 1 MHz and at 125 kHz. The equation is the "
             "specification's I_R = I_ref + VDD·C_R/T with I_ref at the calibrated code."),
            ("period", "Current against read period",
             "Current per bit at 1.8 V reading 00 and FF at each read period, taken in the model "
             "bench's slow window, and at 1 us in its 1 MHz window, where each word follows a read "
             "of the same word. In the slow window FF follows a read of 00.")):
        body = [[r["vdd"], r["period_us"], r["pattern"].upper(), r["transistor_ua"], r["model_ua"],
                 r["equation_ua"], r["status"]]
                for r in rows if r["sweep"] == sweep]
        body.sort(key=lambda line: (float(line[0]), float(line[1]), line[2]))
        text += [title, "-" * len(title), "", lead, "",
                 table(["VDD (V)", "period (us)", "word", "transistors (uA)", "model (uA)",
                        "equation (uA)", "run"], body), ""]
    path.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="names the run in the record, e.g. the commit")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--only", choices=["byte", "current", "record"],
                        help="one sweep, or only the record rewritten from doc/sweep_vdd.csv")
    parser.add_argument("--byte-from", type=float, help="resume the supply sweep at this supply")
    args = parser.parse_args()
    work = ROOT / "build" / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    # a partial run keeps the other points of the last record
    old = []
    kept = ROOT / "doc" / "sweep_vdd.csv"
    if args.only == "record" and not kept.exists():
        print("sweep: no doc/sweep_vdd.csv to rewrite the record from")
        return 1
    if (args.only or args.byte_from) and kept.exists():
        with open(kept) as handle:
            old = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        for row in old:
            if row["sweep"] == "byte":
                for rate in ("1mhz", "125khz"):
                    value = row[f"read_errors_{rate}"]
                    row[f"read_errors_{rate}"] = int(value) if value != "" else ""
    if args.only in (None, "byte"):
        start = args.byte_from or BYTE_START
        above = [row for row in old if row["sweep"] == "byte" and float(row["vdd"]) > start + 1e-6]
        rows += byte_sweep(work, args.jobs, start, above)
    if args.only in (None, "current"):
        rows += current_sweeps(work, args.jobs)
    for row in rows:
        row.setdefault("run", args.run)
    done = {(row["sweep"], row["vdd"], str(row["period_us"]), row["pattern"]) for row in rows}
    rows = [row for row in old
            if (row["sweep"], row["vdd"], str(row["period_us"]), row["pattern"]) not in done] + rows
    write_csv(rows, ROOT / "doc" / "sweep_vdd.csv")
    write_rst(rows, ROOT / "doc" / "sweep_vdd.rst")
    broken = [row for row in rows if row["status"] != "ok" and row["sweep"] != "byte"]
    for row in broken:
        print(f"sweep: {row['sweep']} {row['vdd']} V {row['period_us']} us: {row['status']}")
    print(f"sweep: {len(rows)} rows written to doc/sweep_vdd.csv and doc/sweep_vdd.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
