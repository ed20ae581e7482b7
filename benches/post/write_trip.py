"""Write trip point from the bit-line sweep that benches/write_trip.sp writes."""

import os

import numpy as np

import waves


def trip_voltage(bl, q, qb):
    """The bit-line voltage at which q first falls through qb, seen from the start of the sweep."""
    if bl.size < 2 or np.any(np.diff(bl) >= 0):
        raise waves.MeasureError("bl must fall through the sweep")
    if q[0] <= qb[0]:
        raise waves.MeasureError("the cell does not hold a 1 at the start of the sweep")
    split = q - qb
    below = np.nonzero(split < 0)[0]
    if below.size == 0:
        raise waves.MeasureError(f"the cell did not flip with bl down to {bl[-1]:g} V")
    index = below[0]
    before, after = split[index - 1], split[index]
    return float(bl[index - 1] + (bl[index] - bl[index - 1]) * before / (before - after))


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "write_trip.dat"))
    bl = waves.column(table, "bl")
    trip = trip_voltage(bl, waves.column(table, "xcell.q"), waves.column(table, "xcell.qb"))
    waves.emit("trip_mv", 1000 * trip)


if __name__ == "__main__":
    waves.main(measure)
