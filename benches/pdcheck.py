#!/usr/bin/env python3
"""Figures of the power-down bench from its waveform table: the supply current in
power-down with IREF stopped, the errors of the first reads after it, and the time
PBIAS takes to settle after PD falls."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

BITS = 8
TABLE = "pd.txt"
WORDS = [0xA5, 0x5A, 0xFF, 0x00]
FAST_RISES = 17
SLOW_RISES = 7
DOUT_SAMPLE_DELAY = 100e-9
DECISION_WINDOW = 100e-9

# macro.spice's IREF, which a biased DAC unit carries
IREF = 20e-9
UNIT_TOLERANCE = 0.2

# a window's halves agree within this share of their mean, or within the absolute figure,
# which is 1% of the tightest current row
SETTLED_SHARE = 0.05
SETTLED_FLOOR = 10e-12

# PBIAS is settled when a DAC unit's current is within this share of its settled value before
# power-down, and it must stay there for the last stretch of the run
PBIAS_BAND = 0.01
PBIAS_HELD = 20e-6


def column_names():
    names = ["v(vdd)", "v(clk)", "v(pd)", "v(pdm)", "v(rd)", "v(cal_done)", "v(cal_fail)", "v(iref)",
             "i(vprobed)", "v(qsupply)", "v(tfrom)", "v(tto)", "v(xbyte.xmacro.rpd)", "v(xbyte.xmacro.end)"]
    names += [f"v(dout{b})" for b in range(BITS)]
    names += [f"v(bl{b})" for b in range(BITS)]
    return names


def evaluate(path, words=None, notes=None):
    """Figures of the run; words, where given, collects (request time, read, expected),
    and notes the lines that explain the figures."""
    columns, time_name = read_table(path, column_names())
    time = columns[time_name]
    col = {name: columns[name] for name in column_names()}
    notes = [] if notes is None else notes
    vdd = max(col["v(vdd)"])
    if vdd < 0.5:
        raise WaveError("supply never came up")
    half = vdd / 2

    rises = crossings(time, col["v(clk)"], half, True)
    if len(rises) != FAST_RISES + SLOW_RISES:
        raise WaveError(f"{len(rises)} clock rises, the deck has {FAST_RISES + SLOW_RISES}")
    slow = rises[FAST_RISES:]

    # entry
    pd_rise = first_crossing(time, col["v(pd)"], half, True)
    pd_fall = first_crossing(time, col["v(pd)"], half, False)
    if pd_rise is None or pd_fall is None:
        raise WaveError("PD does not rise and fall")
    if value_at(time, col["v(cal_done)"], pd_rise) < half:
        raise WaveError(f"calibration is not done when PD rises at {pd_rise * 1e6:.3f} us")
    if value_at(time, col["v(cal_fail)"], pd_rise) > half:
        raise WaveError("calibration failed")
    entry = [t for t in rises if t > pd_rise]
    pdm_rise = first_crossing(time, col["v(pdm)"], half, True)
    if pdm_rise is None or not entry[0] < pdm_rise < entry[0] + 10e-9:
        raise WaveError("PDM does not rise at the first clock rise after PD")
    # The run starts from the operating point with PBIAS settled. The trim step at the
    # calibration's last rise kicks PBIAS by about 1% of a unit's current just before PD, so
    # the reference is taken at the start.
    unit_before = col["i(vprobed)"][0]
    if abs(unit_before / IREF - 1) > UNIT_TOLERANCE:
        raise WaveError(f"a DAC unit carries {unit_before * 1e9:.3f} nA before power-down, "
                        f"not about {IREF * 1e9:g} nA")

    # supply current with IREF stopped
    start, stop = col["v(tfrom)"][0], col["v(tto)"][0]
    if not entry[1] < start < stop < slow[0]:
        raise WaveError("the current window is not inside the stopped clock")
    if value_at(time, col["v(pdm)"], start) < half or value_at(time, col["v(pdm)"], stop) < half:
        raise WaveError("PDM is not high through the current window")
    charge = col["v(qsupply)"]
    middle = (start + stop) / 2

    def current(a, b):
        return (value_at(time, charge, a) - value_at(time, charge, b)) / (b - a)

    early, late, whole = current(start, middle), current(middle, stop), current(start, stop)
    notes.append(f"supply current in power-down: {early * 1e9:.4f} nA from {start * 1e6:g} us, "
                 f"{late * 1e9:.4f} nA from {middle * 1e6:g} us")
    if abs(early - late) > max(SETTLED_SHARE * abs(whole), SETTLED_FLOOR):
        raise WaveError(f"supply current in power-down has not settled: {early * 1e9:.4f} nA "
                        f"then {late * 1e9:.4f} nA")
    lifted = min(v for t, v in zip(time, col["v(iref)"]) if start <= t <= stop)
    notes.append(f"PBIAS in power-down: within {(vdd - lifted) * 1e3:.3f} mV of VDD")

    # wake-up
    if not slow[0] < pd_fall < slow[1]:
        raise WaveError("PD does not fall in the first cycle of the restarted clock")
    pdm_fall = first_crossing(time, col["v(pdm)"], half, False, pd_fall)
    if pdm_fall is None or not slow[1] < pdm_fall < slow[1] + 10e-9:
        raise WaveError("PDM does not fall at the first clock rise after PD falls")

    errors = 0
    lowest_one = None
    for k, word in enumerate(WORDS):
        request = slow[1 + k]
        if value_at(time, col["v(rd)"], request) < half:
            raise WaveError(f"RD is low at the rise at {request * 1e6:.3f} us")
        begin, end = slow[2 + k], slow[3 + k]
        strobe = first_crossing(time, col["v(clk)"], half, False, begin, end)
        rp_rise = first_crossing(time, col["v(xbyte.xmacro.rpd)"], half, True, begin, end)
        # a line coupled up after the strobe, or never, was not read
        if strobe is None or rp_rise is None or rp_rise >= strobe:
            errors += BITS
            continue
        decision = first_crossing(time, col["v(xbyte.xmacro.end)"], half, False, end - 1e-9, end + DECISION_WINDOW)
        capture = first_crossing(time, col["v(clk)"], half, False, end)
        if decision is None or capture is None:
            raise WaveError(f"EN or the clock does not fall after the rise at {end * 1e6:.3f} us")
        sample = capture + DOUT_SAMPLE_DELAY
        if sample > time[-1]:
            raise WaveError("the run ends before DOUT takes the last read")
        seen = sum(1 << b for b in range(BITS) if value_at(time, col[f"v(dout{b})"], sample) > half)
        errors += bin(seen ^ word).count("1")
        if words is not None:
            words.append((request, seen, word))
        for b in range(BITS):
            if (word >> b) & 1:
                level = value_at(time, col[f"v(bl{b})"], decision)
                lowest_one = level if lowest_one is None else min(lowest_one, level)

    # PBIAS after PD falls, by a DAC unit's current
    probe = col["i(vprobed)"]
    outside = [t for t, i in zip(time, probe) if t >= pd_fall and abs(i / unit_before - 1) > PBIAS_BAND]
    if not outside:
        raise WaveError("a DAC unit's current never leaves its band after PD falls")
    if outside[-1] > time[-1] - PBIAS_HELD:
        raise WaveError(f"PBIAS has not settled by the end of the run: a DAC unit carries "
                        f"{probe[-1] * 1e9:.4f} nA against {unit_before * 1e9:.4f} nA before power-down")
    notes.append(f"DAC unit before power-down {unit_before * 1e9:.4f} nA, at the end {probe[-1] * 1e9:.4f} nA")

    figures = {
        "i_pd_na": whole * 1e9,
        "read_errors": errors,
        "pbias_settle_us": (outside[-1] - pd_fall) * 1e6,
        "pdm_to_settle_us": (outside[-1] - pdm_fall) * 1e6,
    }
    if lowest_one is not None:
        figures["one_decision_min_v"] = lowest_one
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    words, notes = [], []
    try:
        figures = evaluate(folder / TABLE, words, notes)
    except WaveError as error:
        print(f"pdcheck: {error}", file=sys.stderr)
        return 1
    print(f"waveform table: {(folder / TABLE).resolve()}")
    for line in notes:
        print(line)
    for request, word, expected in words:
        state = "ok" if word == expected else "WRONG"
        print(f"read requested at {request * 1e6:.3f} us (125khz, after power-down): "
              f"{word:02X}, expected {expected:02X}, {state}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
