"""Waveform measurements shared by the benches' post-processing: reading ngspice tables and logs, finding
crossings, sampling. Plain Python (no numpy), so a post step runs wherever ngspice does.

Every reader fails loudly on a missing, empty or garbled input: a measurement that cannot be made is never
returned as zero.
"""

import math
import re


class MeasureError(ValueError):
    """An input that cannot be measured."""


def read_table(path):
    """{name: [values]} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = [[] for _ in names]
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(row)[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    table = dict(zip(names, columns))
    times = table[names[0]]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: the time column does not rise")
    table["time"] = times
    return table


def read_measures(path):
    """{name: value} of the 'name = number' lines of an ngspice log; a failed measure raises."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    failed = re.findall(r"(?im)^\s*(?:\.?meas\w*\s+\w+\s+(\w+).*failed!|error: measure\s+(\w+))", text)
    if failed:
        raise MeasureError(f"{path}: measure {failed[0][0] or failed[0][1]} failed")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+]?[\d.]+(?:e[-+]?\d+)?)\b", text):
        found[name.lower()] = float(value)
    return found


def run_folder(argv, what):
    """The run's folder: $SIGNOFF_DIR, or the first argument when run by hand; neither raises."""
    import os
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        raise SystemExit(f"{what}: no SIGNOFF_DIR and no folder given")
    return folder


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no {name}") from None


def crossing(times, values, level, start, stop=math.inf, direction=0):
    """The first time in [start, stop] at which values cross level (direction +1 rising, -1 falling, 0 either),
    linearly interpolated; None if there is none."""
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        if times[i - 1] > stop:
            break
        a, b = values[i - 1] - level, values[i] - level
        rising, falling = a < 0 <= b, a > 0 >= b
        if (direction >= 0 and rising) or (direction <= 0 and falling):
            t = times[i - 1] + (times[i] - times[i - 1]) * (a / (a - b) if a != b else 0.0)
            if start <= t <= stop:
                return t
    return None


def value_at(times, values, t):
    """values at time t, linearly interpolated; t outside the waveform raises."""
    if not times or t < times[0] or t > times[-1]:
        raise MeasureError(f"time {t:.4g} s lies outside the waveform")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    if times[hi] == times[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / (times[hi] - times[lo])


def extreme_deviation(times, values, start, stop, reference):
    """The largest |value - reference| within [start, stop]."""
    inside = [abs(v - reference) for t, v in zip(times, values) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    return max(inside)
