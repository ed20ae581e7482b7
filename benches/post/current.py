"""Average supply currents of a macro run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schedule  # noqa: E402
import waves  # noqa: E402

SUPPLIES = ("vvdd", "vvpre", "vvddl")


def averages(table, start, stop):
    """Mean current drawn from each supply in uA (a source's branch current is
    negative while it delivers)."""
    t = waves.column(table, "time")
    return {name: -waves.integrate(t, waves.column(table, f"i({name})"), start, stop) / (stop - start) * 1e6
            for name in SUPPLIES}


def measure(bench):
    table = waves.load(os.path.join(waves.run_dir(), "current.dat"))
    if bench == "current":
        slots = schedule.timeline(schedule.current())
        supplies = averages(table, slots[0].edge, slots[-1].end)
        waves.emit("avg_ua", sum(supplies.values()))
        waves.emit("vddl_ua", supplies["vvddl"])
        waves.emit("vpre_ua", supplies["vvpre"])
        waves.emit("vdd_ua", supplies["vvdd"])
    elif bench == "standby":
        supplies = averages(table, *schedule.STANDBY_WINDOW)
        waves.emit("ua", sum(supplies.values()))
        waves.emit("vddl_ua", supplies["vvddl"])
    else:
        raise waves.MeasureError(f"unknown bench {bench}")


if __name__ == "__main__":
    waves.main(lambda: measure(sys.argv[1] if len(sys.argv) > 1 else ""))
