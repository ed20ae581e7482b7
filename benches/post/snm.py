"""Static noise margins from the butterfly curves that benches/snm.sp writes."""

import math
import os

import numpy as np

import waves

POINTS = 4001


def rotated(x, y):
    """A curve in the (q, qb) plane turned by 45 degrees, as v over increasing u."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise waves.MeasureError("a transfer curve is not monotonic")
    return u, v


def largest_square(forward, inverse):
    """Side of the largest square in the smaller lobe of a butterfly.

    forward holds (q, qb) with q forced and inverse holds (q, qb) with qb
    forced. A closed lobe gives 0 rather than a negative side.
    """
    u_forward, v_forward = rotated(*forward)
    u_inverse, v_inverse = rotated(*inverse)
    low = max(u_forward[0], u_inverse[0])
    high = min(u_forward[-1], u_inverse[-1])
    if not low < high:
        raise waves.MeasureError("the two curves do not overlap")
    u = np.linspace(low, high, POINTS)
    gap = np.interp(u, u_forward, v_forward) - np.interp(u, u_inverse, v_inverse)

    # a square that touches both curves has its diagonal along v, and its side is the gap over sqrt 2
    upper_lobe = max(float(np.max(gap)), 0.0)
    lower_lobe = max(float(np.max(-gap)), 0.0)
    return min(upper_lobe, lower_lobe) / math.sqrt(2)


def margin(table, forced_q, forced_qb):
    sweep = waves.column(table, "sweep")
    forward = (sweep, waves.column(table, forced_q))
    inverse = (waves.column(table, forced_qb), sweep)
    return largest_square(forward, inverse)


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "snm.dat"))
    waves.emit("read_mv", 1000 * margin(table, "xread_q.qb", "xread_qb.q"))
    waves.emit("hold_mv", 1000 * margin(table, "xhold_q.qb", "xhold_qb.q"))


if __name__ == "__main__":
    waves.main(measure)
