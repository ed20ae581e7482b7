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
PUMP_LINES = (("vmeter_share", "share"), ("vmeter_recycle", "recycle"))
CLEAR_LINE = ("vmeter_clear", "clear")
EDGE_GUARD = 0.2e-9
# A window runs from the end of one precharge to the end of the next: from the
# clock edge to just before pre_n starts to rise (EDGE_GUARD before it reaches 10 %
# of its high level, which already couples onto the lines). The
# sequencer's outputs lag its clock pin by its clock buffer and gates (about
# 1.1 ns at ss on the routed netlist), so at the edge itself a line can still be
# precharging. Where no rise follows within half a period (an idle after the last
# write) the precharge runs on, and the window ends half a period after the edge.
PRECHARGE_END = 0.1
# a settled window: lines within 5 mV of vdd at its ends, and 0.5 fC at most drawn by a
# column that no write opens, beyond its median in writes of the same kind
SETTLED_V = 5e-3
IDLE_COLUMN_Q = 0.5e-15


def supply_charge(table, name, start, stop):
    t = waves.column(table, "time")
    return -waves.integrate(t, waves.column(table, f"i({name})"), start, stop)


def driven_charge(table, meter, line, start, stop):
    """Charge that a metered control line draws from its driver between start and
    stop: the current into its load from just before each rise to just before the
    fall, since the discharge at the fall goes to ground."""
    t = waves.column(table, "time")
    current = waves.column(table, f"i({meter})")
    level = waves.column(table, line)
    half = 0.5 * float(np.max(level))
    charge = 0.0
    for rise in waves.crossings(t, level, half, "rise"):
        try:
            fall = waves.cross(t, level, half, "fall", rise)
        except waves.MeasureError:
            fall = t[-1] + EDGE_GUARD
        begin, end = max(start, rise - EDGE_GUARD, t[0]), min(stop, fall - EDGE_GUARD, t[-1])
        if begin < end:
            charge += waves.integrate(t, current, begin, end)
    return charge


def window_ends(table, ops):
    """End of the precharge that runs at each window's clock edge, by edge: every
    slot's edge and the last slot's end."""
    t = waves.column(table, "time")
    pre_n = waves.column(table, "pre_n")
    level = PRECHARGE_END * float(np.max(pre_n))
    slots = schedule.timeline(ops)
    ends = {}
    for edge in [slot.edge for slot in slots] + [slots[-1].end]:
        if waves.value_at(t, pre_n, edge) > level:
            raise waves.MeasureError(f"no precharge at the window edge {edge * 1e9:.2f} ns")
        try:
            rise = waves.cross(t, pre_n, level, "rise", after=edge)
        except waves.MeasureError:
            rise = None
        late = edge + schedule.PERIOD / 2
        if rise is None or rise > late:
            if late > t[-1]:
                raise waves.MeasureError(f"the run ends before the precharge at {edge * 1e9:.2f} ns does")
            ends[edge] = late
        else:
            # the rise of pre_n couples onto the lines through the precharge devices' gates
            ends[edge] = max(edge, rise - EDGE_GUARD)
    return ends


def write_charges(table, slot, ends):
    """Precharge charge of one write, per column and for the data lines, the bit
    slice's own supply charge (write driver, sense amplifier) and the charge of the
    pump's share and recycle lines, over its window (ends from window_ends)."""
    start, stop = ends[slot.edge], ends[slot.end]
    columns = [supply_charge(table, f"vvpre_c{c}", start, stop) for c in range(COLUMNS)]
    lines = supply_charge(table, "vvpre_dl", start, stop)
    drive = supply_charge(table, "vvslice", start, stop)
    pump_lines = [driven_charge(table, meter, line, start, stop) for meter, line in PUMP_LINES]
    return columns, lines, drive, pump_lines


def balance(table, ops, vdd, ends):
    """Largest distance of a line from the precharge level at a window's ends, the
    mean leakage of a column that a write leaves alone, and the largest charge
    that such a column draws in one window beyond its median in windows of the
    same kind. The distance and the excess must be near zero, or a window meters
    part of its neighbour's precharge."""
    t = waves.column(table, "time")
    names = [f"{side}_{c}" for c in range(COLUMNS) for side in ("bl", "br")] + ["xslice.dl", "xslice.dlb"]
    lines = [waves.column(table, name) for name in names]
    slots = schedule.timeline(ops)
    settle = max(abs(waves.value_at(t, line, when) - vdd) for line in lines for when in ends.values())
    # each column leaks at its own rate, set by the words its cells hold, and at a
    # rate of its own in each kind of write, whose precharge takes another share of it
    excess = 0.0
    rates = []
    for c in range(COLUMNS):
        for kind in ("fast", "recycle"):
            spans = [(ends[slot.edge], ends[slot.end]) for slot in slots
                     if slot.op.kind == kind and slot.op.addr % COLUMNS != c]
            idle = [(supply_charge(table, f"vvpre_c{c}", start, stop), stop - start) for start, stop in spans]
            if not idle:
                continue
            # windows differ a little in length where the precharge ends late
            typical = float(np.median([charge / length for charge, length in idle]))
            rates.append(typical)
            excess = max([excess] + [abs(charge - typical * length) for charge, length in idle])
    leakage = float(np.mean(rates))
    if settle > SETTLED_V:
        raise waves.MeasureError(f"a line is {settle * 1e3:.1f} mV off the precharge level at a window's end")
    if excess > IDLE_COLUMN_Q:
        raise waves.MeasureError(f"a column that no write opens draws {excess * 1e15:.2f} fC beyond its leakage in a window")
    return settle, leakage, excess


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


def write_figures(table, ops, vdd, overhead=0.0):
    """Charge of every recycling write against the mean fast write, with the pump's
    levels and the phase gaps: the figures that the macro's bit and the slice alone
    share. total_ratio adds the slice's own drive, the pump's share and recycle
    lines and the given overhead of each recycling write."""
    recycling, fast = traffic(ops)
    ends = window_ends(table, ops)
    charges = {id(slot): write_charges(table, slot, ends) for slot in recycling + fast}

    def lines(slot):
        columns, data_lines, _, _ = charges[id(slot)]
        return sum(columns) + data_lines

    def drive(slot):
        return charges[id(slot)][2] + sum(charges[id(slot)][3])

    fast_lines = float(np.mean([lines(slot) for slot in fast]))
    fast_total = float(np.mean([lines(slot) + drive(slot) for slot in fast]))
    if fast_lines <= 0 or fast_total <= 0:
        raise waves.MeasureError("fast writes draw no precharge charge")
    ratios = [lines(slot) / fast_lines for slot in recycling]
    totals = [(lines(slot) + drive(slot) + overhead) / fast_total for slot in recycling]
    steady = recycling[4:8] if len(recycling) >= 8 else recycling[-4:]
    unselected = [sum(q for c, q in enumerate(charges[id(slot)][0]) if c != slot.op.addr % COLUMNS)
                  for slot in recycling]
    share, returned = levels(table, steady[-1], vdd)
    settle, leakage, idle = balance(table, ops, vdd, ends)
    t = waves.column(table, "time")
    after_reset = t > schedule.FIRST_REQUEST - schedule.PERIOD
    nodes = [waves.column(table, name)[after_reset] for name in PUMP_NODES]
    return {
        "ratio": max(ratios),
        "total_ratio": max(totals),
        "steady_ratio": float(np.mean([lines(slot) / fast_lines for slot in steady])),
        "first_ratio": ratios[0],
        "fast_fc": fast_lines * 1e15,
        "fast_drive_fc": (fast_total - fast_lines) * 1e15,
        "drive_slice_fc": float(np.mean([charges[id(slot)][2] for slot in steady])) * 1e15,
        "drive_share_fc": float(np.mean([charges[id(slot)][3][0] for slot in steady])) * 1e15,
        "drive_recycle_fc": float(np.mean([charges[id(slot)][3][1] for slot in steady])) * 1e15,
        "share_level": share,
        "return_level": returned,
        "pump_min_v": float(min(np.min(node) for node in nodes)),
        "pump_max_v": float(max(np.max(node) for node in nodes)),
        "gap_ns": min(gaps(table, slot, vdd) for slot in recycling) * 1e9,
        "unselected_fc": max(unselected) * 1e15,
        "settle_mv": settle * 1e3,
        "idle_column_fc": idle * 1e15,
        "column_leakage_na": leakage * 1e9,
    }


def refresh_charges(table):
    """Precharge charge of the bit from the warm-up edge after reset release to the
    first request, and the charge of its clear line over the same time: what each
    refresh repeats."""
    periods = -(-(schedule.RESET_RELEASE - schedule.FIRST_EDGE) // schedule.PERIOD)
    start = schedule.FIRST_EDGE + periods * schedule.PERIOD
    names = [f"vvpre_c{c}" for c in range(COLUMNS)] + ["vvpre_dl"]
    lines = sum(supply_charge(table, name, start, schedule.FIRST_REQUEST) for name in names)
    # clear rises at the refresh; after reset it is already high, so its rise counts once here
    clear = driven_charge(table, *CLEAR_LINE, 0.0, schedule.FIRST_REQUEST)
    return lines, clear


def measure_charge(table, ops, vdd):
    refresh, clear = refresh_charges(table)
    if refresh <= 0:
        raise waves.MeasureError("the warm-up after reset draws no precharge charge")
    # a refresh once in REFRESH_PERIODS, spread over back-to-back recycling writes
    share = schedule.PERIODS["recycle"] / schedule.REFRESH_PERIODS
    overhead = (refresh + clear) * share
    figures = write_figures(table, ops, vdd, overhead)
    figures["refresh_fc"] = refresh * 1e15
    figures["refresh_clear_fc"] = clear * 1e15
    figures["refresh_per_write_fc"] = overhead * 1e15
    figures["refresh_na"] = pattern.BITS * refresh / (schedule.REFRESH_PERIODS * schedule.PERIOD) * 1e9
    return figures


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "charge.dat"))
    for name, value in measure_charge(table, schedule.charge(), pattern.supply()).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(measure)
