"""Read access from the clock pin to dout, with its intermediate times."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402

WORD_LINE = "xmem.wl42"
BIT_LINES = ("xmem.bl_0_2", "xmem.br_0_2")


def access(table, ops, vdd):
    """Worst clock-to-dout delay over every dout bit that a read must change,
    and the word-line, sae and split figures of the slowest read."""
    t = waves.column(table, "time")
    clock = waves.column(table, "clk")
    half = vdd / 2
    previous = 0
    worst = None
    expected = iter(schedule.expected_reads(ops))
    for slot in schedule.timeline(ops):
        if slot.op.kind != "read":
            continue
        word = next(expected)
        start = waves.cross(t, clock, half, "rise", after=slot.edge - schedule.PERIOD / 4)
        delays = []
        for bit in range(pattern.BITS):
            old, new = (previous >> bit) & 1, (word >> bit) & 1
            if old == new:
                continue
            edge = "rise" if new else "fall"
            delays.append(waves.cross(t, waves.column(table, f"dout{bit}"), half, edge, after=start) - start)
        previous = word
        if not delays:
            continue
        sense = waves.cross(t, waves.column(table, "xmem.sae"), half, "rise", after=start)
        split = abs(waves.value_at(t, waves.column(table, BIT_LINES[0]), sense)
                    - waves.value_at(t, waves.column(table, BIT_LINES[1]), sense))
        figures = {
            "access_ns": max(delays) * 1e9,
            "wordline_ns": (waves.cross(t, waves.column(table, WORD_LINE), half, "rise", after=start) - start) * 1e9,
            "sae_ns": (sense - start) * 1e9,
            "split_mv": split * 1e3,
        }
        if worst is None or figures["access_ns"] > worst["access_ns"]:
            worst = figures
    if worst is None:
        raise waves.MeasureError("no read changes dout")
    return worst


def measure():
    ops = schedule.read_access()
    table = waves.load(os.path.join(waves.run_dir(), "read.dat"))
    for name, value in access(table, ops, pattern.supply()).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(measure)
