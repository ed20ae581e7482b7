"""Bit-line charge of recycling writes against fast writes, with the pump's levels
and the gaps between the phases."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402

COLUMNS = 4
PUMP_NODES = ("xslice.xpump.out", "xslice.xpump.cap1", "xslice.xpump.cap2")
SETTLE = 0.1e-9


def supply_charge(table, name, start, stop):
    t = waves.column(table, "time")
    return -waves.integrate(t, waves.column(table, f"i({name})"), start, stop)


def write_charges(table, slot):
    """Precharge charge of one write, per column and for the data lines, and the
    bit slice's own supply charge (switch drive, write driver, sense amplifier)."""
    columns = [supply_charge(table, f"vvpre_c{c}", slot.edge, slot.end) for c in range(COLUMNS)]
    lines = supply_charge(table, "vvpre_dl", slot.edge, slot.end)
    drive = supply_charge(table, "vvslice", slot.edge, slot.end)
    return columns, lines, drive


def low_line(slot):
    """The data line that the write pulls low."""
    return "xslice.dlb" if slot.op.data & 1 else "xslice.dl"


def levels(table, slot, vdd):
    """Share level at the end of the share half and return level at the end of
    the recycle half, as fractions of vdd."""
    t = waves.column(table, "time")
    line = waves.column(table, low_line(slot))
    share_end = slot.edge + schedule.PERIOD - SETTLE
    recycle_end = slot.edge + 3 * schedule.PERIOD - SETTLE
    return waves.value_at(t, line, share_end) / vdd, waves.value_at(t, line, recycle_end) / vdd


def gaps(table, slot, vdd):
    """Smallest time between one phase ending and the next conflicting one starting
    within a recycling write: precharge to share, share to word line, word line to
    recycle, recycle to precharge."""
    t = waves.column(table, "time")
    half = vdd / 2
    start = slot.edge - schedule.PERIOD / 2
    precharge = waves.column(table, "pre_n")
    share = waves.column(table, "share")
    word = waves.column(table, f"wl{slot.op.addr}")
    recycle = waves.column(table, "recycle")
    precharge_end = waves.cross(t, precharge, half, "rise", after=start)
    share_on = waves.cross(t, share, half, "rise", after=start)
    share_off = waves.cross(t, share, half, "fall", after=share_on)
    word_on = waves.cross(t, word, half, "rise", after=share_off)
    word_off = waves.cross(t, word, half, "fall", after=word_on)
    recycle_on = waves.cross(t, recycle, half, "rise", after=word_off)
    recycle_off = waves.cross(t, recycle, half, "fall", after=recycle_on)
    precharge_on = waves.cross(t, precharge, half, "fall", after=recycle_off)
    return min(share_on - precharge_end, word_on - share_off, recycle_on - word_off, precharge_on - recycle_off)


def warm_up_charge(table):
    """Precharge charge of the bit from the warm-up edge after reset release to the
    first request: the share of the cleared pump with a precharged column and the
    precharge after it, which a refresh repeats."""
    periods = -(-(schedule.RESET_RELEASE - schedule.FIRST_EDGE) // schedule.PERIOD)
    start = schedule.FIRST_EDGE + periods * schedule.PERIOD
    names = [f"vvpre_c{c}" for c in range(COLUMNS)] + ["vvpre_dl"]
    return sum(supply_charge(table, name, start, schedule.FIRST_REQUEST) for name in names)


def traffic(ops):
    """Recycling writes in order, and the fast writes that are the reference."""
    slots = schedule.timeline(ops)
    recycling = [slot for slot in slots if slot.op.kind == "recycle"]
    if len(recycling) < 2:
        raise waves.MeasureError("traffic has fewer than two recycling writes")
    # fast writes ahead of the first recycling write only set the cells
    fast = [slot for slot in slots if slot.op.kind == "fast" and slot.edge > recycling[0].edge]
    if not fast:
        raise waves.MeasureError("traffic has no reference fast writes")
    return recycling, fast


def measure_charge(table, ops, vdd):
    recycling, fast = traffic(ops)
    # the last write follows a long idle; it counts in ratio as every other does
    cold_slot = recycling[-1]
    warm = recycling[:-1]
    charges = {id(slot): write_charges(table, slot) for slot in recycling + fast}

    def lines(slot):
        columns, data_lines, _ = charges[id(slot)]
        return sum(columns) + data_lines

    def drive(slot):
        return charges[id(slot)][2]

    fast_lines = float(np.mean([lines(slot) for slot in fast]))
    fast_total = float(np.mean([lines(slot) + drive(slot) for slot in fast]))
    if fast_lines <= 0 or fast_total <= 0:
        raise waves.MeasureError("fast writes draw no precharge charge")
    ratios = [lines(slot) / fast_lines for slot in recycling]
    totals = [(lines(slot) + drive(slot)) / fast_total for slot in recycling]
    refresh = warm_up_charge(table)
    if refresh <= 0:
        raise waves.MeasureError("the warm-up after reset draws no precharge charge")
    steady = warm[4:8] if len(warm) >= 8 else warm[-4:]
    unselected = [sum(q for c, q in enumerate(charges[id(slot)][0]) if c != slot.op.addr % COLUMNS)
                  for slot in warm]
    share, returned = levels(table, steady[-1], vdd)
    t = waves.column(table, "time")
    after_reset = t > schedule.FIRST_REQUEST - schedule.PERIOD
    nodes = [waves.column(table, name)[after_reset] for name in PUMP_NODES]
    return {
        "ratio": max(ratios),
        "total_ratio": max(totals),
        "steady_ratio": float(np.mean([lines(slot) / fast_lines for slot in steady])),
        "first_ratio": ratios[0],
        "cold_ratio": lines(cold_slot) / fast_lines,
        "fast_fc": fast_lines * 1e15,
        "share_level": share,
        "return_level": returned,
        "pump_min_v": float(min(np.min(node) for node in nodes)),
        "pump_max_v": float(max(np.max(node) for node in nodes)),
        "gap_ns": min(gaps(table, slot, vdd) for slot in recycling) * 1e9,
        "unselected_fc": max(unselected) * 1e15,
        "refresh_fc": refresh * 1e15,
        "refresh_na": pattern.BITS * refresh / (schedule.REFRESH_PERIODS * schedule.PERIOD) * 1e9,
    }


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "charge.dat"))
    for name, value in measure_charge(table, schedule.charge(), pattern.supply()).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(measure)
