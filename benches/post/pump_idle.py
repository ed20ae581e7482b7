"""Bit-line charge of the recycling write after an idle, against the last write of
the same data before it and against a fast write of the same data."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pump_levels  # noqa: E402
import waves  # noqa: E402

HALF = pump_levels.HALF
CAP1 = "xslice.xpump.cap1"


def measure(table):
    t = waves.column(table, "time")
    vdd = float(np.median(waves.column(table, "vdd")[t > t[-1] / 2]))
    half = vdd / 2
    supply = -waves.column(table, "i(vvpre)")
    data = waves.column(table, "d")

    shares = pump_levels.pulses(t, waves.column(table, "share"), half)
    recycles = pump_levels.pulses(t, waves.column(table, "recycle"), half)
    enables = pump_levels.pulses(t, waves.column(table, "wen"), half)
    if len(shares) < 3 or len(recycles) != len(shares) - 1:
        raise waves.MeasureError(f"{len(shares)} shares and {len(recycles)} recycles")

    writes = pump_levels.recycling_writes(t, data, shares, recycles, half)
    gaps = [start - writes[index][2] for index, (_, start, _) in enumerate(writes[1:])]
    idle_index = int(np.argmax(gaps)) + 1
    if gaps[idle_index - 1] <= 0 or idle_index != len(writes) - 1:
        raise waves.MeasureError("the longest gap is not before the last recycling write")
    side, start, stop = writes[idle_index]
    before = [write for write in writes[:idle_index] if write[0] == side]
    if not before:
        raise waves.MeasureError("no write of the same data before the idle")
    _, steady_start, steady_stop = before[-1]

    reference = None
    for rise, fall in enables:
        if rise > stop and int(waves.value_at(t, data, rise) > half) == side:
            reference = (rise - HALF, fall + 2 * HALF)
            break
    if reference is None:
        raise waves.MeasureError("no fast write of the same data after the idle")

    charge_idle = waves.integrate(t, supply, start, stop)
    charge_steady = waves.integrate(t, supply, steady_start, steady_stop)
    charge_fast = waves.integrate(t, supply, *reference)
    if min(charge_idle, charge_steady, charge_fast) <= 0:
        raise waves.MeasureError("a write drew no precharge charge")
    cap1 = waves.column(table, CAP1)
    idle_start = writes[idle_index - 1][2]
    kept = waves.value_at(t, cap1, start) / waves.value_at(t, cap1, idle_start)
    return {
        "idle_us": (start - idle_start) * 1e6,
        "steady_ratio": charge_steady / charge_fast,
        "idle_ratio": charge_idle / charge_fast,
        "idle_over_steady": charge_idle / charge_steady,
        "cap1_kept": kept,
    }


def run():
    table = waves.load(os.path.join(waves.run_dir(), "pump_idle.dat"))
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(run)
