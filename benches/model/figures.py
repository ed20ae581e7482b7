"""Write charges that the real-number model reports, and its charge ratio over a traffic."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "post"))
import schedule  # noqa: E402
import waves  # noqa: E402

WRITE = re.compile(r"eupcram_model: time_ns=(\S+) bit=(\d) kind=(fast|recycle) charge_fc=(\S+) ratio=(\S+)$")
SUMMARY = re.compile(r"testbench: requests=(\d+) refused=(\d+) writes=(\d+)$")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise waves.MeasureError(f"unreadable number {text!r} in the model's output") from None
    if not np.isfinite(value):
        raise waves.MeasureError(f"{text} in the model's output")
    return value


def model_writes(text, bit=0):
    """Time (ns), kind and charge (fC) of every write of one bit, and the testbench's summary."""
    writes = []
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("eupcram_model:"):
            match = WRITE.match(line)
            if not match:
                raise waves.MeasureError(f"unread model line: {line}")
            if int(match[2]) == bit:
                writes.append((number(match[1]), match[3], number(match[4])))
        elif line.startswith("testbench:"):
            match = SUMMARY.match(line)
            if not match:
                raise waves.MeasureError(f"unread testbench line: {line}")
            summary = tuple(int(group) for group in match.groups())
    if summary is None:
        raise waves.MeasureError("the testbench printed no summary, so the model run did not finish")
    return writes, summary


def model_figures(text, ops, bit=0):
    """The model's worst, steady and first recycling write over the mean fast write
    after the first recycling write, as charge.write_figures takes them."""
    writes, (requests, refused, reported) = model_writes(text, bit)
    slots = schedule.timeline(ops)
    if requests != len([op for op in ops if op.kind != "idle"]):
        raise waves.MeasureError(f"the testbench made {requests} requests for {len(slots)} operations")
    if refused:
        raise waves.MeasureError(f"ready was low at {refused} capturing edges")
    written = [slot for slot in slots if slot.op.is_write]
    if len(writes) != len(written) or reported != len(written):
        raise waves.MeasureError(f"the model reported {len(writes)} writes for {len(written)}")
    recycling, fast = [], []
    for (time_ns, kind, charge_fc), slot in zip(writes, written):
        if kind != slot.op.kind or not slot.edge < time_ns * 1e-9 < slot.end:
            raise waves.MeasureError(f"model write at {time_ns} ns ({kind}) is not the {slot.op.kind} write at {slot.edge * 1e9:g} ns")
        if kind == "recycle":
            recycling.append((slot, charge_fc))
        elif recycling:
            fast.append(charge_fc)
    if len(recycling) < 2 or not fast:
        raise waves.MeasureError("the traffic has no recycling writes or no reference fast writes")
    reference = float(np.mean(fast))
    if reference <= 0:
        raise waves.MeasureError("the model's fast writes draw no charge")
    ratios = [charge_fc / reference for _, charge_fc in recycling]
    steady = ratios[4:8] if len(ratios) >= 8 else ratios[-4:]
    return {
        "ratio": max(ratios),
        "steady_ratio": float(np.mean(steady)),
        "first_ratio": ratios[0],
        "fast_fc": reference,
    }
