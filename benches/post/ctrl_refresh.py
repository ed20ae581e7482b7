"""Pump refresh of the ctrl_refresh bench: the clock period it starts in, the
schedule around it, and the logic supply current while idle."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ctrl_smoke  # noqa: E402
import waves  # noqa: E402

SAVED = ctrl_smoke.PULSES + ctrl_smoke.LEVELS


def operations(reset_periods, refresh_edge, periods):
    """The expected schedule of a run with no request: reset over the first periods,
    the warm-up, idle, one period with the refresh due and ready low, and the refresh
    clearing the pump from the given edge after reset release (the first edge after
    release is edge 1), then its warm-up and idle again."""
    warm_edges = len(ctrl_smoke.HALVES["warm"][0])
    idle_before = refresh_edge - 1 - warm_edges - 1
    idle_after = periods - reset_periods - warm_edges - idle_before - 1 - 1 - warm_edges
    if idle_before < 0 or idle_after < 0:
        raise waves.MeasureError(f"refresh at edge {refresh_edge} does not fit in {periods} periods")
    return ([("reset", reset_periods), ("warm",)] + [("idle",)] * idle_before
            + [("due",), ("refresh",), ("warm",)] + [("idle",)] * idle_after)


def measure_table(table):
    t = waves.column(table, "time") * 1e9
    vdd = float(waves.column(table, "vddl")[-1])
    if not 1.0 < vdd < 2.5:
        raise waves.MeasureError(f"vddl ends at {vdd:g} V")
    level = vdd / 2
    clock = waves.column(table, "clk")
    clear = waves.column(table, "clear")
    release = waves.cross(t, waves.column(table, "rst_n"), level, "rise")
    rising = waves.crossings(t, clock, level, "rise")
    after_release = rising[rising > release]
    reset_periods = int(np.sum(rising < release))
    if reset_periods < 1 or after_release.size < 2:
        raise waves.MeasureError("no clock edge in reset or fewer than two after its release")

    # clear is high from reset to the first edge after release; a refresh raises it again
    reset_clear_end = waves.cross(t, clear, level, "fall", release)
    refreshes = waves.crossings(t, clear, level, "rise")
    refreshes = refreshes[refreshes > reset_clear_end]
    if refreshes.size == 0:
        raise waves.MeasureError("no refresh after the reset warm-up")
    refresh_edge = int(np.sum(after_release < refreshes[0]))

    # whole periods from the first edge of the schedule to the last edge of the run
    periods = int(np.sum(rising < t[-1])) - 1
    halves, owners = ctrl_smoke.schedule(operations(reset_periods, refresh_edge, periods))
    rising, falling = ctrl_smoke.edges(t, clock, level, periods)
    bounds = [ctrl_smoke.half_bounds(rising, falling, index) for index in range(len(halves))]
    waveforms = {name: waves.column(table, name) for name in SAVED}
    errors = ctrl_smoke.sample_errors(t, waveforms, halves, bounds, vdd)
    errors += ctrl_smoke.edge_errors(t, waveforms, halves, rising[0], rising[periods], level)

    # logic supply over the idle periods between the warm-up and the refresh
    first_idle = next(first for kind, first, _ in owners if kind == "idle")
    refresh_half = next(first for kind, first, _ in owners if kind == "refresh")
    start, stop = bounds[first_idle][0], bounds[refresh_half][0]
    idle_current = waves.integrate(t, -waves.column(table, "i(vvddl)"), start, stop) / (stop - start)
    return {
        "refresh_periods": refresh_edge,
        "refreshes": int(refreshes.size),
        "errors": errors,
        "idle_vddl_ua": idle_current * 1e6,
    }


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "ctrl_refresh.dat"))
    for name, value in measure_table(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(measure)
