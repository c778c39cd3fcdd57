#!/usr/bin/env python3
"""Figures of the byte bench from its waveform table: read errors, the worst
'0' sensing time, the highest '0' overshoot, the lowest '1' at the latch's
decision, the lowest bit line and the calibration result."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schedule  # noqa: E402
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

BITS = 8
SENSE_LEVEL = 0.35
TABLE = "byte.txt"
DECISION_WINDOW = 100e-9
PERIOD_TOLERANCE = 5e-9


def column_names():
    names = ["v(vdd)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_fail)", "v(xbyte.xmacro.rpd)", "v(xbyte.xmacro.end)",
             "v(rate0)", "v(rate1)"]
    names += [f"v(trim{i})" for i in range(4)]
    names += [f"v(dout{b})" for b in range(BITS)]
    names += [f"v(bl{b})" for b in range(BITS)]
    return names


def sensing_time(time, line, level, rp_rise, end):
    """Time from RP's rise to the '0' line's last fall through the sensing level.

    A line whose cell discharges it while RP is still rising never reaches the
    level, and is sensed at once. One still above the level at the cycle's end
    is charged the whole cycle."""
    falls = crossings(time, line, level, False, rp_rise, end)
    if falls:
        return falls[-1] - rp_rise
    if value_at(time, line, end) < level:
        return 0.0
    return end - rp_rise


def evaluate(path, words=None):
    """Figures of the run; words, where given, collects (request time, rate, read, expected)."""
    columns, time_name = read_table(path, column_names())
    time = columns[time_name]
    col = {name: columns[name] for name in column_names()}
    vdd = max(col["v(vdd)"])
    if vdd < 0.5:
        raise WaveError("supply never came up")
    half = vdd / 2

    rises = crossings(time, col["v(clk)"], half, True)
    expected = schedule.rise_times()
    if len(rises) != len(expected):
        raise WaveError(f"{len(rises)} clock rises, the schedule has {len(expected)}")
    for seen, planned in zip(rises, expected):
        if abs(seen - planned) > 5e-9:
            raise WaveError(f"clock rise at {seen:.9g} s, planned at {planned:.9g} s")

    release = first_crossing(time, col["v(rst_n)"], half, True)
    if release is None:
        raise WaveError("reset is never released")
    done = first_crossing(time, col["v(cal_done)"], half, True)
    if done is None:
        cal_cycles = len([t for t in rises if t > release])
    else:
        cal_cycles = len([t for t in rises if release < t < done])

    errors = {}
    worst_sense = None
    lowest_one = None
    highest_zero = None
    for index, row, rate in schedule.reads():
        request = rises[index]
        start, end = rises[index + 1], rises[index + 2]
        if rate not in schedule.PERIODS or rate not in schedule.RATE_CODES:
            raise WaveError(f"the read requested at {request:.9g} s is labelled {rate}, "
                            "which has no period or RATE code")
        if abs(end - start - schedule.PERIODS[rate]) > PERIOD_TOLERANCE:
            raise WaveError(f"the {rate} read cycle from {start:.9g} s lasts {end - start:.9g} s")
        middle = (start + end) / 2
        rate_code = sum(1 << bit for bit in range(2) if value_at(time, col[f"v(rate{bit})"], middle) > half)
        if rate_code != schedule.RATE_CODES[rate]:
            raise WaveError(f"RATE is {rate_code} in the {rate} read cycle from {start:.9g} s")
        errors.setdefault(rate, 0)

        if value_at(time, col["v(cal_done)"], request - 10e-9) < half:
            errors[rate] += BITS
            continue
        strobe = first_crossing(time, col["v(clk)"], half, False, start, end)
        if strobe is None:
            raise WaveError(f"no clock fall in the read cycle at {start:.9g} s")
        # a line coupled up after the strobe, or never, was not read, whatever DOUT shows
        rp_rise = first_crossing(time, col["v(xbyte.xmacro.rpd)"], half, True, start, end)
        if rp_rise is None or rp_rise >= strobe:
            errors[rate] += BITS
            continue

        # the latch decides when EN falls after the rise that ends the read, and
        # DOUT takes the decision at the next clock fall
        decision = first_crossing(time, col["v(xbyte.xmacro.end)"], half, False, end - 1e-9,
                                  end + DECISION_WINDOW)
        if decision is None:
            raise WaveError(f"EN does not fall after the rise at {end:.9g} s that ends a read")
        capture = first_crossing(time, col["v(clk)"], half, False, end)
        if capture is None:
            raise WaveError(f"no clock fall after the rise at {end:.9g} s that ends a read")

        sample = capture + schedule.DOUT_SAMPLE_DELAY
        # past the next rise, a read in that cycle may already have replaced DOUT
        if any(capture < rise <= sample for rise in rises):
            raise WaveError(f"DOUT is sampled at {sample:.9g} s, after the next clock rise")
        word = 0
        for b in range(BITS):
            if value_at(time, col[f"v(dout{b})"], sample) > half:
                word |= 1 << b
        errors[rate] += bin(word ^ schedule.ROWS[row]).count("1")
        if words is not None:
            words.append((request, rate, word, schedule.ROWS[row]))
        for b in range(BITS):
            if (schedule.ROWS[row] >> b) & 1:
                level = value_at(time, col[f"v(bl{b})"], decision)
                lowest_one = level if lowest_one is None else min(lowest_one, level)
                continue
            sense = sensing_time(time, col[f"v(bl{b})"], SENSE_LEVEL * vdd, rp_rise, end)
            peak = max(v for t, v in zip(time, col[f"v(bl{b})"]) if rp_rise <= t <= strobe)
            highest_zero = peak if highest_zero is None else max(highest_zero, peak)
            worst_sense = sense if worst_sense is None else max(worst_sense, sense)

    lowest = min(min(col[f"v(bl{b})"]) for b in range(BITS))
    code = sum(1 << i for i in range(4) if col[f"v(trim{i})"][-1] > half)

    figures = {"read_errors": sum(count for rate, count in errors.items() if rate in schedule.LOCKED_RATES)}
    figures.update({f"read_errors_{rate}": count for rate, count in errors.items()})
    figures.update({
        "bl_min_v": lowest,
        "cal_cycles": cal_cycles,
        "trim_code": code,
        "cal_fail": int(col["v(cal_fail)"][-1] > half),
    })
    # no '0' was sensed after calibration: the sensing time stays unmeasured
    if worst_sense is not None:
        figures["t_sense_ns"] = worst_sense * 1e9
    if highest_zero is not None:
        figures["zero_peak_v"] = highest_zero
        figures["zero_peak_share"] = highest_zero / vdd
    if lowest_one is not None:
        figures["one_decision_min_v"] = lowest_one
        figures["one_decision_min_share"] = lowest_one / vdd
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    words = []
    try:
        figures = evaluate(folder / TABLE, words)
    except WaveError as error:
        print(f"readcheck: {error}", file=sys.stderr)
        return 1
    print(f"waveform table: {(folder / TABLE).resolve()}")
    for request, rate, word, expected in words:
        state = "ok" if word == expected else "WRONG"
        print(f"read requested at {request * 1e6:.3f} us ({rate}): {word:02X}, expected {expected:02X}, {state}")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
