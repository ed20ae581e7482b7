import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

HALF = 2.5e-9
SETTLED = 50e-12
PUMP_NODES = ("xslice.xpump.out", "xslice.xpump.cap1", "xslice.xpump.cap2")


def mim_ff(width, length):
    return 2.0 * width * length + 0.38 * (width + length)


# C1 and C2 are 8 um square, the hold capacitor C3 on out is 2 um square (xschem/pump.sch)
PUMP_FF = 2 * mim_ff(8.0, 8.0)
HOLD_FF = mim_ff(2.0, 2.0)


def pulses(t, y, level):
    rises = waves.crossings(t, y, level, "rise")
    falls = waves.crossings(t, y, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise waves.MeasureError(f"pulse at {rise:g} never ends")
        pairs.append((float(rise), float(later[0])))
    return pairs


def settling(t, line, start, stop):
    """Time from the control edge until the line stays within 1 % of its move, over ln(100)."""
    first = waves.value_at(t, line, start)
    last = waves.value_at(t, line, stop - SETTLED)
    band = 0.01 * abs(first - last)
    inside = (t >= start) & (t <= stop - SETTLED)
    outside = np.nonzero(inside & (np.abs(line - last) > band))[0]
    if outside.size == 0:
        raise waves.MeasureError(f"no move in the slot at {start:g}")
    return (t[outside[-1] + 1] - start) / math.log(100)


def recycling_writes(t, data, shares, recycles, half):
    """Each recycling write after the warm-up share as the data line it pulls low
    (0 for dl, 1 for dlb) and its window, from a half before its share to two halves
    after its recycle."""
    writes = []
    for number, ((share_rise, share_fall), (recycle_rise, recycle_fall)) in enumerate(zip(shares[1:], recycles), 1):
        if not share_fall < recycle_rise < share_fall + 4 * HALF:
            raise waves.MeasureError(f"write {number}: recycle out of step with share")
        side = int(waves.value_at(t, data, share_rise) > half)
        writes.append((side, share_rise - HALF, recycle_fall + 2 * HALF))
    return writes


def pump_model(a):
    """Steady-state share level, return level and charge ratio for a = 2C/C_b."""
    share = (4 + a) / (4 + 5 * a)
    back = 2 * a / (4 + 5 * a)
    return share, back, 1 - back


def measure(table):
    t = waves.column(table, "time")
    vdd = float(np.median(waves.column(table, "vdd")[t > t[-1] / 2]))
    half = vdd / 2
    supply = -waves.column(table, "i(vvpre)")
    lines = (waves.column(table, "bl0"), waves.column(table, "br0"))
    data = waves.column(table, "d")

    shares = pulses(t, waves.column(table, "share"), half)
    recycles = pulses(t, waves.column(table, "recycle"), half)
    enables = pulses(t, waves.column(table, "wen"), half)
    if len(shares) < 2:
        raise waves.MeasureError("no recycling write after the warm-up share")
    if len(recycles) != len(shares) - 1:
        raise waves.MeasureError(f"{len(shares)} shares but {len(recycles)} recycles")
    results = {}

    # warm-up share into the cleared pump, which fills C3 as well, so C3's part is taken out of a
    warm_rise, warm_fall = shares[0]
    warm_side = int(waves.value_at(t, data, warm_rise) > half)
    first_share = waves.value_at(t, lines[warm_side], warm_fall - SETTLED) / vdd
    if not 0 < first_share < 1:
        raise waves.MeasureError(f"warm-up share level {first_share:g} out of range")
    a = (1 / first_share - 1) * PUMP_FF / (PUMP_FF + HOLD_FF)
    results["a"] = a
    results["warmup_share"] = first_share

    writes = recycling_writes(t, data, shares, recycles, half)
    for number, ((side, _, _), (share_rise, share_fall), (recycle_rise, recycle_fall)) in enumerate(
            zip(writes, shares[1:], recycles), 1):
        line = lines[side]
        results[f"share_{number}"] = waves.value_at(t, line, share_fall - SETTLED) / vdd
        results[f"return_{number}"] = waves.value_at(t, line, recycle_fall - SETTLED) / vdd
        share_tau = settling(t, line, share_rise, share_fall)
        return_tau = settling(t, line, recycle_rise, recycle_fall)
    results["share_tau_ns"] = share_tau * 1e9
    results["return_tau_ns"] = return_tau * 1e9

    # reference: the last fast write of the same data as the last recycling write
    side, start, stop = writes[-1]
    reference = None
    for rise, fall in enables:
        if any(begin < rise < end for _, begin, end in writes):
            continue
        if int(waves.value_at(t, data, rise) > half) == side:
            reference = (rise - HALF, fall + 2 * HALF)
    if reference is None:
        raise waves.MeasureError("no fast write of the same data as the last recycling write")
    charge_recycle = waves.integrate(t, supply, start, stop)
    charge_fast = waves.integrate(t, supply, *reference)
    if charge_fast <= 0 or charge_recycle <= 0:
        raise waves.MeasureError(f"vpre delivered {charge_recycle:g} C and {charge_fast:g} C")
    results["charge_recycle_fc"] = charge_recycle * 1e15
    results["charge_fast_fc"] = charge_fast * 1e15
    results["ratio"] = charge_recycle / charge_fast

    share, back, ratio = pump_model(a)
    results["share_model"] = share
    results["return_model"] = back
    results["ratio_model"] = ratio

    nodes = np.vstack([waves.column(table, name) for name in PUMP_NODES])
    results["node_min_v"] = float(nodes.min())
    results["node_max_v"] = float(nodes.max())
    results["node_margin_v"] = float(min(nodes.min() + 0.2, vdd + 0.2 - nodes.max()))
    return results


def run():
    table = waves.load(os.path.join(waves.run_dir(), "pump_levels.dat"))
    for name, value in measure(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(run)
