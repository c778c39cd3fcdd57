"""Reading ngspice wrdata tables and finding levels in them."""

import math
from bisect import bisect_left


class WaveError(Exception):
    pass


def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in needed if name.lower() not in names]
    if missing:
        raise WaveError(f"{path} lacks the columns {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number}: not a number") from None
        if any(math.isnan(v) for v in values):
            raise WaveError(f"{path} line {number}: nan")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 3:
        raise WaveError(f"{path} holds {len(time)} samples")
    if any(b < a for a, b in zip(time, time[1:])):
        raise WaveError(f"{path}: time is not monotonic")
    return columns, names[0]


def value_at(time, values, when):
    """Linear interpolation of a waveform at one time."""
    if when <= time[0]:
        return values[0]
    if when >= time[-1]:
        return values[-1]
    i = bisect_left(time, when)
    t0, t1 = time[i - 1], time[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (when - t0) / (t1 - t0)


def crossings(time, values, level, rising, start=None, stop=None):
    """Times at which a waveform passes a level in one direction."""
    out = []
    first = 1 if start is None else max(1, bisect_left(time, start))
    for i in range(first, len(time)):
        if stop is not None and time[i - 1] > stop:
            break
        a, b = values[i - 1], values[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if not hit:
            continue
        t = time[i - 1] + (time[i] - time[i - 1]) * (level - a) / (b - a)
        if start is not None and t < start:
            continue
        if stop is not None and t > stop:
            break
        out.append(t)
    return out


def first_crossing(time, values, level, rising, start=None, stop=None):
    found = crossings(time, values, level, rising, start, stop)
    return found[0] if found else None
