"""Pattern errors and the highest unselected word line of a macro run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schedule  # noqa: E402
import waves  # noqa: E402

WORD_LINES = 64
BITS = 4
CAPTURE_DELAY = 1e-9


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise waves.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def read_errors(table, ops, vdd):
    """Bits compared less bits correct. A read counts only where sae fired inside
    its period and the capture flop then holds the expected word."""
    t = waves.column(table, "time")
    sense = waves.column(table, "xmem.sae")
    expected = iter(schedule.expected_reads(ops))
    compared = correct = 0
    for slot in schedule.timeline(ops):
        if slot.op.kind != "read":
            continue
        word = next(expected)
        compared += BITS
        if waves.window_max(t, sense, slot.edge, slot.edge + schedule.PERIOD) < vdd / 2:
            continue
        sample = slot.edge + schedule.PERIOD + CAPTURE_DELAY
        for bit in range(BITS):
            level = waves.value_at(t, waves.column(table, f"capture{bit}"), sample)
            correct += int((level > vdd / 2) == bool((word >> bit) & 1))
    return compared, correct


def unselected_max(table, ops):
    """Highest level of each word line outside the operations that select it."""
    t = waves.column(table, "time")
    slots = schedule.timeline(ops)
    start = slots[0].edge - schedule.PERIOD
    highest = -np.inf
    for line in range(WORD_LINES):
        level = waves.column(table, f"xmem.wl{line}")
        keep = t >= start
        for slot in slots:
            if slot.op.kind != "idle" and slot.op.addr == line:
                keep &= ~((t >= slot.edge) & (t <= slot.end))
        if np.any(keep):
            highest = max(highest, float(np.max(level[keep])))
    return highest


def measure(bench):
    if bench not in schedule.BENCHES:
        raise waves.MeasureError(f"unknown bench {bench}")
    ops = schedule.BENCHES[bench]()
    table = waves.load(os.path.join(waves.run_dir(), "pattern.dat"))
    compared, correct = read_errors(table, ops, supply())
    waves.emit("errors", compared - correct)
    waves.emit("bits", compared)
    waves.emit("wl_unselected_max_v", unselected_max(table, ops))


if __name__ == "__main__":
    waves.main(lambda: measure(sys.argv[1] if len(sys.argv) > 1 else ""))
