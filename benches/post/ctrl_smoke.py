"""Schedule, gap and delay figures of the ctrl_smoke bench."""

import os

import numpy as np

import waves

PULSES = ("wl_en", "wen", "share", "recycle", "rd")
LEVELS = ("pre_n", "col_en", "clear", "ready")
ADDRESS = tuple(f"a_{bit}" for bit in range(5, -1, -1))
DATA = tuple(f"d_{bit}" for bit in range(3, -1, -1))

# outputs that are high in each kind of half period
HIGH = {
    "gap": {"pre_n", "col_en"},
    "share": {"pre_n", "col_en", "share"},
    "write": {"pre_n", "col_en", "wl_en", "wen"},
    "recycle": {"pre_n", "col_en", "recycle"},
    "access": {"pre_n", "col_en", "wl_en", "rd"},
    "pre": set(),
}

# half periods of each operation, one pair a period, and ready in each period
HALVES = {
    "recycling": ([("gap", "share"), ("gap", "write"), ("gap", "recycle"), ("gap", "pre")], [0, 0, 0, 1]),
    "fast": ([("gap", "write"), ("gap", "pre")], [0, 1]),
    "read": ([("access", "gap"), ("pre", "pre")], [0, 1]),
    "warm": ([("gap", "share"), ("gap", "pre"), ("gap", "share"), ("gap", "pre")], [0, 0, 0, 1]),
    "idle": ([("pre", "pre")], [1]),
    # an idle period with a refresh due, in which ready is low
    "due": ([("pre", "pre")], [0]),
}

# The stimulus of benches/ctrl_smoke.sp, one entry an operation from the first clock
# edge on. The request held over the second recycling write, while ready is low, must
# change nothing.
OPERATIONS = [
    ("reset", 2),
    ("warm",),
    ("recycling", 45, 0b1010),
    ("read", 45, 0b1010),
    ("fast", 18, 0b0101),
    ("read", 18, 0b0101),
    ("idle",),
    ("recycling", 56, 0b1100),
    ("idle",),
    ("cut", 38, 0b1001),
    ("reset", 1),
    ("warm",),
    ("idle",),
]


class Segment:
    def __init__(self, kind, ready, clear, address=None, data=None):
        self.kind = kind
        self.ready = ready
        self.clear = clear
        self.address = address
        self.data = data

    def expected(self, name):
        if name in PULSES or name in ("pre_n", "col_en"):
            return int(name in HIGH[self.kind])
        if name == "ready":
            return self.ready
        if name == "clear":
            return self.clear
        if name in ADDRESS and self.address is not None:
            return (self.address >> int(name[2:])) & 1
        if name in DATA and self.data is not None:
            return (self.data >> int(name[2:])) & 1
        return None


def schedule(operations):
    """Half periods in order, each a list of segments, and each operation's first and last half."""
    halves = []
    owners = []
    for operation in operations:
        kind = operation[0]
        first = len(halves)
        if kind == "reset":
            halves += [[Segment("pre", 0, 1, 0, 0)]] * (2 * operation[1])
        elif kind == "refresh":
            # the period that clears the pump ahead of a refresh's warm-up; the
            # latches are closed, so the address and data are not checked
            halves += [[Segment("pre", 0, 1)]] * 2
        elif kind == "cut":
            # a recycling write that reset ends in its write half
            address, data = operation[1:]
            halves += [[Segment(half, 0, 0, address, data)] for half in ("gap", "share", "gap")]
            halves.append([Segment("write", 0, 0, address, data), Segment("pre", 0, 1, 0, 0)])
        else:
            pairs, ready = HALVES[kind]
            address, data = (0, 0) if kind == "warm" else (operation + (None, None))[1:3]
            for index, (high, low) in enumerate(pairs):
                halves.append([Segment(high, ready[index], 0, address, data)])
                # the input latches are open in the low half of the last period, and in
                # the idle period between the two warm-up shares
                if index == len(pairs) - 1 or (kind == "warm" and index == 1):
                    halves.append([Segment(low, ready[index], 0)])
                    address, data = None, None
                else:
                    halves.append([Segment(low, ready[index], 0, address, data)])
        owners.append((kind, first, len(halves) - 1))
    return halves, owners


def edges(t, clock, level, count):
    rising = waves.crossings(t, clock, level, "rise")
    if rising.size < count + 1:
        raise waves.MeasureError(f"{rising.size} rising clock edges, {count + 1} needed")
    rising = rising[: count + 1]
    falling = np.array([waves.cross(t, clock, level, "fall", after) for after in rising[:count]])
    return rising, falling


def half_bounds(rising, falling, index):
    period = index // 2
    if index % 2 == 0:
        return rising[period], falling[period]
    return falling[period], rising[period + 1]


def logic(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def intervals(t, y, level, start, stop, active_low=False):
    """Spans inside start..stop where y is past level."""
    signal = -y if active_low else y
    threshold = -level if active_low else level
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([waves.value_at(t, signal, start)], signal[inside], [waves.value_at(t, signal, stop)]))
    starts = list(waves.crossings(times, values, threshold, "rise"))
    ends = list(waves.crossings(times, values, threshold, "fall"))
    if values[0] >= threshold:
        starts.insert(0, start)
    if values[-1] >= threshold:
        ends.append(stop)
    if len(starts) != len(ends):
        raise waves.MeasureError("unpaired pulse edges")
    return list(zip(starts, ends))


def smallest_gap(spans):
    """Least time from the end of one signal's span to the start of another's that follows it."""
    smallest = None
    labelled = sorted((start, end, name) for name, pieces in spans.items() for start, end in pieces)
    for index, (first_start, first_end, first_name) in enumerate(labelled):
        for second_start, second_end, second_name in labelled[index + 1:]:
            if second_name == first_name:
                continue
            gap = second_start - first_end
            if smallest is None or gap < smallest:
                smallest = gap
    if smallest is None:
        raise waves.MeasureError("fewer than two pulses in the window")
    return smallest


def sample_errors(t, waveforms, halves, bounds, vdd):
    errors = 0
    for segments, (start, stop) in zip(halves, bounds):
        when = start + 0.85 * (stop - start)
        for name, y in waveforms.items():
            wanted = segments[-1].expected(name)
            if wanted is not None and logic(waves.value_at(t, y, when), vdd) != wanted:
                errors += 1
    return errors


def edge_errors(t, waveforms, halves, start, stop, level):
    """Edges missing or extra against the schedule, which catches runts between samples."""
    errors = 0
    for name in PULSES + LEVELS:
        steps = np.diff([segment.expected(name) for segments in halves for segment in segments])
        for edge, wanted in (("rise", np.sum(steps > 0)), ("fall", np.sum(steps < 0))):
            found = waves.crossings(t, waveforms[name], level, edge)
            found = found[(found > start) & (found < stop)]
            errors += abs(int(found.size) - int(wanted))
    return errors


def measure_table(table, operations=OPERATIONS):
    t = waves.column(table, "time") * 1e9
    vdd = float(waves.column(table, "vddl")[-1])
    if not 1.0 < vdd < 2.5:
        raise waves.MeasureError(f"vddl ends at {vdd:g} V")
    level = vdd / 2
    halves, owners = schedule(operations)
    periods = len(halves) // 2
    rising, falling = edges(t, waves.column(table, "clk"), level, periods)
    bounds = [half_bounds(rising, falling, index) for index in range(len(halves))]
    waveforms = {name: waves.column(table, name) for name in PULSES + LEVELS + ADDRESS + DATA}

    errors = sample_errors(t, waveforms, halves, bounds, vdd)
    errors += edge_errors(t, waveforms, halves, rising[0], rising[periods], level)

    # clock pin to word line in every read
    delays = []
    for kind, first, _ in owners:
        if kind == "read":
            start = bounds[first][0]
            delays.append(waves.cross(t, waveforms["wl_en"], level, "rise", start) - start)

    # conflicting paths in every whole recycling write, from the precharge before it
    gaps = []
    for kind, first, last in owners:
        if kind == "recycling" and first > 0:
            start, stop = bounds[first - 1][0], bounds[last][1]
            spans = {name: intervals(t, waveforms[name], level, start, stop) for name in ("wl_en", "share", "recycle")}
            spans["pre"] = intervals(t, waveforms["pre_n"], level, start, stop, active_low=True)
            gaps.append(smallest_gap(spans))

    # reset in mid-write until every output has its reset level
    reset_delays = []
    for kind, _, last in owners:
        if kind == "cut":
            before, after = halves[last]
            reset = waves.cross(t, waves.column(table, "rst_n"), level, "fall", bounds[last][0])
            for name in PULSES + ("pre_n", "col_en", "clear"):
                if before.expected(name) != after.expected(name):
                    edge = "rise" if after.expected(name) else "fall"
                    reset_delays.append(waves.cross(t, waveforms[name], level, edge, reset) - reset)

    # logic supply over the first recycling write and the operation after it
    currents = []
    for position, (kind, first, _) in enumerate(owners[:-1]):
        if kind == "recycling":
            start, stop = bounds[first][0], bounds[owners[position + 1][2]][1]
            supply = -waves.column(table, "i(vvddl)")
            currents.append(waves.integrate(t, supply, start, stop) / (stop - start))

    for name, found in (("read", delays), ("recycling write", gaps), ("reset in mid-write", reset_delays)):
        if not found:
            raise waves.MeasureError(f"no {name} in the schedule")
    if not currents:
        raise waves.MeasureError("no operation after a recycling write")
    return {
        "clk_to_wl_ns": max(delays),
        "gap_ns": min(gaps),
        "errors": errors,
        "reset_off_ns": max(reset_delays),
        "vddl_ua": currents[0] * 1e6,
    }


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "ctrl_smoke.dat"))
    for name, value in measure_table(table).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(measure)
