"""Parameters of the real-number model from the pump's block run on the bit slice."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "post"))
import charge  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402

# controls that the block deck drives, out of the slice's
CONTROLS = ["rst_n", "pre_n", "wen", "share", "recycle", "clear", "d", "sel0", "sel_n0", "wl0"]
METERS = ["vvpre_c0", "vvpre_dl"]
IDLE_METER = "vvpre_idle"
IDLE_COLUMNS = 3


def pump_traffic():
    """A fast write that sets the cell, six recycling writes of alternating data
    and two fast writes, all on column 0, so that every counted write flips its cell."""
    recycling = [schedule.Op("recycle", 0, schedule.word(d)) for d in (0, 1, 0, 1, 0, 1)]
    reference = [schedule.Op("fast", 0, schedule.word(0)), schedule.Op("fast", 0, schedule.word(1))]
    return [schedule.Op("fast", 0, schedule.word(1))] + recycling + reference


def stimulus(ops):
    return schedule.sources(schedule.slice_waves(ops), CONTROLS, schedule.stop_time(ops))


def precharge_charge(table, slot):
    return sum(charge.supply_charge(table, meter, slot.edge, slot.end) for meter in METERS)


def steady_writes(ops):
    """The last recycling write on each data line, and the fast writes after them."""
    slots = schedule.timeline(ops)
    recycling = [slot for slot in slots if slot.op.kind == "recycle"]
    if len(recycling) < 4:
        raise waves.MeasureError("the block traffic has fewer than four recycling writes")
    fast = [slot for slot in slots if slot.op.kind == "fast" and slot.edge > recycling[-1].edge]
    if not fast:
        raise waves.MeasureError("the block traffic has no fast write after its recycling writes")
    return recycling[-2:], fast


def precharge_levels(table, slot, vdd):
    """The low and the high data line of a write, as fractions of vdd, just before
    its precharge starts."""
    t = waves.column(table, "time")
    when = slot.end - schedule.PERIOD / 2 + schedule.PHASE_DELAY - schedule.EDGE
    low = charge.low_line(slot)
    high = "xslice.dl" if low == "xslice.dlb" else "xslice.dlb"
    return waves.value_at(t, waves.column(table, low), when) / vdd, waves.value_at(t, waves.column(table, high), when) / vdd


def refill(level, slope):
    """Charge that brings a line from level to vdd, over C_b vdd, for a line
    capacitance C_b (1 + k (1 - v)) that rises towards ground as its junctions do."""
    swing = 1 - level
    return swing + slope * swing ** 2 / 2


def parameters(share, returned, recycle_high, fast_high, recycle_fc, fast_fc, vdd):
    """Model parameters from the steady share level, the levels that the recycling
    and the fast writes leave on their low and high lines (fractions of vdd) and
    the charge of each write. The two charges give C_b and its slope k, because the
    recycling write refills the line over the upper part of the swing alone."""
    if not 0 < returned / 2 < share < 1:
        raise waves.MeasureError(f"share level {share:g} and return level {returned:g} leave no pump")
    if not 0 < recycle_high <= 1 or not 0 < fast_high <= 1:
        raise waves.MeasureError(f"high line at {recycle_high:g} and {fast_high:g} of vdd")
    if not 0 < recycle_fc < fast_fc:
        raise waves.MeasureError(f"a recycling write draws {recycle_fc:g} fC against {fast_fc:g} fC for a fast write")
    fast_droop, recycle_droop = 1 - fast_high, 1 - recycle_high
    # each write's refill is linear in k: a + k b
    linear = [refill(0, 0) + refill(fast_high, 0), refill(returned, 0) + refill(recycle_high, 0)]
    square = [refill(0, 1) + refill(fast_high, 1) - linear[0], refill(returned, 1) + refill(recycle_high, 1) - linear[1]]
    ratio = recycle_fc / fast_fc
    slope = (ratio * linear[0] - linear[1]) / (square[1] - ratio * square[0])
    if not 0 <= slope <= 1:
        raise waves.MeasureError(f"line capacitance slope {slope:g} is outside 0 to 1")
    level = returned / 2
    return {
        "share_level": share,
        "return_level": returned,
        "pump_ratio": (1 - share) / (share - level),
        "return_gain": returned / share,
        "line_ff": fast_fc / (vdd * (linear[0] + slope * square[0])),
        "line_slope": slope,
        "flip_droop_fast": fast_droop,
        "flip_droop_recycle": recycle_droop,
    }


def column_leak(table, slots):
    """Charge that one idle column draws over the given windows, as a current in nA.
    At tt and ss the precharge gates' coupling outweighs the leakage, so the figure
    can be a little below zero. It is kept as it is, because the transistor run
    meters the same charge."""
    charges = [charge.supply_charge(table, IDLE_METER, slot.edge, slot.end) for slot in slots]
    spans = [slot.end - slot.edge for slot in slots]
    leak = sum(charges) / (IDLE_COLUMNS * sum(spans)) * 1e9
    if not -100 < leak < 1e4:
        raise waves.MeasureError(f"idle columns leak {leak:g} nA each")
    return leak


def measure(table, ops, vdd):
    """Model parameters and the block's own steady ratio from a run of the block deck.
    The written column's own leakage is taken off each write before the fit, because
    the model adds the leakage of all four columns by itself."""
    recycling, fast = steady_writes(ops)
    leak = column_leak(table, recycling + fast)

    metered = {id(slot): precharge_charge(table, slot) for slot in recycling + fast}

    def refill_fc(slot):
        return (metered[id(slot)] - leak * 1e-9 * (slot.end - slot.edge)) * 1e15

    shares = [charge.levels(table, slot, vdd)[0] for slot in recycling]
    recycle_lines = [precharge_levels(table, slot, vdd) for slot in recycling]
    fast_lines = [precharge_levels(table, slot, vdd) for slot in fast]
    recycle_fc = float(np.mean([refill_fc(slot) for slot in recycling]))
    fast_fc = float(np.mean([refill_fc(slot) for slot in fast]))
    figures = parameters(float(np.mean(shares)), float(np.mean([low for low, _ in recycle_lines])),
                         float(np.mean([high for _, high in recycle_lines])),
                         float(np.mean([high for _, high in fast_lines])), recycle_fc, fast_fc, vdd)
    figures["column_leak_na"] = leak
    figures["block_ratio"] = (float(np.mean([metered[id(slot)] for slot in recycling]))
                              / float(np.mean([metered[id(slot)] for slot in fast])))
    return figures
