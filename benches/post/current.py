"""Average supply currents of a macro run, and of each block of the metered run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import metering  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402

SUPPLIES = ("vvdd", "vvpre", "vvddl")

# The meters sit in series with the supplies, so the blocks add up to the supplies
# to the solver's and the table's rounding. A larger gap means a meter is missing
# or the wrong way round.
SUM_TOLERANCE_UA = 0.001


def mean_ua(table, name, start, stop, positive=False):
    t = waves.column(table, "time")
    current = waves.column(table, f"i({name})")
    if positive:
        current = np.maximum(current, 0)
    return waves.integrate(t, current, start, stop) / (stop - start) * 1e6


def averages(table, start, stop):
    """Mean current drawn from each supply in uA (a source's branch current is
    negative while it delivers)."""
    return {name: -mean_ua(table, name, start, stop) for name in SUPPLIES}


def blocks(table, start, stop, meters, lines=tuple(metering.line_meter(line) for line in metering.LINES)):
    """Mean current of each block in uA. A meter's branch current is positive into
    the block, and each line meter's into the line. The lines' positive parts are
    what vddl delivers into them, which the sequencer's own figure leaves out."""
    planned = {meter for meter, _ in meters} | set(lines)
    for name in table:
        if name.startswith(("i(vmeter_", "i(vline_")) and name[2:-1] not in planned:
            raise waves.MeasureError(f"meter {name[2:-1]} belongs to no block")
    metered = {block for _, block in meters}
    for block in metering.BLOCKS:
        if block != "lines" and block not in metered:
            raise waves.MeasureError(f"no meter of block {block}")
    if not lines:
        raise waves.MeasureError("no line meter")

    result = dict.fromkeys(metering.BLOCKS, 0.0)
    for meter, block in meters:
        result[block] += mean_ua(table, meter, start, stop)
    result["lines"] = sum(mean_ua(table, line, start, stop, positive=True) for line in lines)
    result["sequencer"] -= result["lines"]
    return result


def check_sum(parts, supplies):
    total = sum(supplies.values())
    if abs(sum(parts.values()) - total) > SUM_TOLERANCE_UA:
        raise waves.MeasureError(f"blocks add up to {sum(parts.values()):.4f} uA against {total:.4f} uA of the supplies")


def measure(bench):
    table = waves.load(os.path.join(waves.run_dir(), "current.dat"))
    if bench in ("current", "current_fast"):
        slots = schedule.timeline(schedule.BENCHES[bench]())
        start, stop = slots[0].edge, slots[-1].end
        supplies = averages(table, start, stop)
        parts = blocks(table, start, stop, metering.macro_plan())
        check_sum(parts, supplies)
        waves.emit("avg_ua", sum(supplies.values()))
        waves.emit("vddl_ua", supplies["vvddl"])
        waves.emit("vpre_ua", supplies["vvpre"])
        waves.emit("vdd_ua", supplies["vvdd"])
        for block in metering.BLOCKS:
            waves.emit(f"block_{block}_ua", parts[block])
    elif bench == "standby":
        supplies = averages(table, *schedule.STANDBY_WINDOW)
        waves.emit("ua", sum(supplies.values()))
        waves.emit("vddl_ua", supplies["vvddl"])
    else:
        raise waves.MeasureError(f"unknown bench {bench}")


if __name__ == "__main__":
    waves.main(lambda: measure(sys.argv[1] if len(sys.argv) > 1 else ""))
