"""Waveform measurements"""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be taken from the simulator's output."""


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no ngspice output (the simulation did not write it)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: output holds nan or inf")
    table = {}
    for name in columns:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
        table[name] = data[:, header.index(key)]
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0) and np.any(steps > 0):
        raise MeasureError(f"{path}: the scale column is not monotonic")
    table["scale"] = scale
    return table


def crossings(x, y, level, edge="either"):
    """Every x at which y crosses level (a number or an array like y), by linear interpolation."""
    x = np.asarray(x, dtype=float)
    diff = np.asarray(y, dtype=float) - np.broadcast_to(np.asarray(level, dtype=float), np.shape(x))
    found = []
    for i in range(len(x) - 1):
        a, b = diff[i], diff[i + 1]
        rising = a < 0 <= b
        falling = a >= 0 > b
        if (edge in ("rise", "either") and rising) or (edge in ("fall", "either") and falling):
            found.append(x[i] + (x[i + 1] - x[i]) * a / (a - b))
    return found


def first_crossing(x, y, level, edge, after=-math.inf, before=math.inf, what="signal"):
    """The first crossing of the given edge inside (after, before)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    for point in crossings(x, y, level, edge):
        if after < point < before:
            return point
    raise MeasureError(f"{what} has no {edge} crossing between {after:g} and {before:g}")


def value_at(x, y, point):
    """y at x = point, by linear interpolation inside the record."""
    x = np.asarray(x, dtype=float)
    if not x[0] <= point <= x[-1]:
        raise MeasureError(f"{point:g} lies outside the record ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(point, x, y))


def window(x, y, start, stop):
    """The samples of y inside [start, stop], with interpolated end points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < x[0] or stop > x[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} leaves the record ({x[0]:g} to {x[-1]:g})")
    inside = (x > start) & (x < stop)
    xs = np.concatenate(([start], x[inside], [stop]))
    ys = np.concatenate(([np.interp(start, x, y)], y[inside], [np.interp(stop, x, y)]))
    return xs, ys


def peak(x, y, start, stop):
    """The highest value of y inside [start, stop]."""
    return float(np.max(window(x, y, start, stop)[1]))


def mean(x, y, start, stop):
    """The time average of y over [start, stop], by the trapezoid rule."""
    xs, ys = window(x, y, start, stop)
    return float(np.trapezoid(ys, xs) / (stop - start))


def time_below(x, y, level, start, stop):
    """How long y spends below level (a number or an array like y) inside [start, stop]."""
    x = np.asarray(x, dtype=float)
    diff = np.asarray(y, dtype=float) - np.broadcast_to(np.asarray(level, dtype=float), np.shape(x))
    xs, ds = window(x, diff, start, stop)
    total = 0.0
    for i in range(len(xs) - 1):
        a, b = ds[i], ds[i + 1]
        span = xs[i + 1] - xs[i]
        if a < 0 and b < 0:
            total += span
        elif a < 0 <= b:
            total += span * a / (a - b)
        elif b < 0 <= a:
            total += span * b / (b - a)
    return total


def last_outside(x, y, final, share):
    """The last time y is outside final * (1 +- share): where it last enters the band, or the start."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    band = abs(final) * share
    outside = np.abs(y - final) > band
    if outside[-1]:
        raise MeasureError(f"the signal ends outside {share:.1%} of its final value")
    if not np.any(outside):
        return float(x[0])
    last = int(np.nonzero(outside)[0][-1])
    bound = final + band if y[last] > final else final - band
    a, b = y[last] - bound, y[last + 1] - bound
    return float(x[last] + (x[last + 1] - x[last]) * a / (a - b))


def nearest_code(trips, target):
    """The code whose trip lies nearest target; a tie (within 1 nV) goes to the lower code."""
    if not trips:
        raise MeasureError("no code has a trip")
    return min(trips, key=lambda code: (round(abs(trips[code] - target), 9), code))


def trim_steps(trips):
    """Span from the lowest to the highest code, and the largest step between neighbours."""
    codes = sorted(trips)
    if codes != list(range(codes[0], codes[0] + len(codes))) or len(codes) < 2:
        raise MeasureError(f"codes {codes} are not a run of neighbours")
    steps = [trips[b] - trips[a] for a, b in zip(codes, codes[1:])]
    return trips[codes[-1]] - trips[codes[0]], max(steps), steps


def figure(name, value):
    """Print one figure as the sign-off reads it."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def run_dir():
    """The bench's run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def main(measure):
    """Run a post script's measurement and fail with a clear message."""
    try:
        measure()
    except MeasureError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)


def log_errors(path):
    """ngspice errors and silent fallbacks found in a log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no ngspice log")
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.search(r"^\s*error|fatal|Transient op|singular matrix|timestep too small", line, re.I):
                found.append(line.strip())
    return found
