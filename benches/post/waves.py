"""Reading ngspice wrdata files and the few measures the benches share."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(header):
        table[name] = data[:, index]
        # v(node) is also reached as node
        if name.startswith("v(") and name.endswith(")"):
            table[name[2:-1]] = data[:, index]
        # a source's current, source#branch, is also reached as i(source)
        if name.endswith("#branch"):
            table[f"i({name[:-7]})"] = data[:, index]
    return table


def column(table, name):
    """A vector by its schematic name. Inside an extracted cell the hierarchy
    below the cell is flattened (xslice.xpump.out becomes xslice.xpump_out), so
    that name is tried as well."""
    if name in table:
        return table[name]
    top, _, inner = name.partition(".")
    flat = f"{top}.{inner.replace('.', '_')}" if inner else name
    if flat not in table:
        raise MeasureError(f"no vector {name}")
    return table[flat]


def crossings(t, y, level, edge):
    """Times at which y passes level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r}")
    above = y >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def cross(t, y, level, edge, after=-math.inf):
    """First crossing after a time."""
    times = crossings(t, y, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {after:g}")
    return float(times[0])


def value_at(t, y, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the run")
    return float(np.interp(when, t, y))


def integrate(t, y, start, stop):
    """Trapezoidal integral of y from start to stop, end points interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, y, start)], y[inside], [value_at(t, y, stop)]))
    return float(np.trapezoid(values, times))


def window_max(t, y, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    inside = (t >= start) & (t <= stop)
    return float(max(np.max(y[inside]), value_at(t, y, start), value_at(t, y, stop)))


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Runs a bench's measure and turns any failure into a non-zero exit."""
    try:
        measure()
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
