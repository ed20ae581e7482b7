import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves

# read data of benches/sense.sp in order, each unlike the q held before it
EXPECTED = (1, 0)
HOLD = 9e-9


def measure(table, expected=EXPECTED):
    t = waves.column(table, "time")
    vdd = float(np.median(waves.column(table, "vdd")[t > t[-1] / 2]))
    half = vdd / 2
    go = waves.column(table, "go")
    sae = waves.column(table, "sae")
    q = waves.column(table, "q")
    bl = waves.column(table, "bl0")
    br = waves.column(table, "br0")

    starts = waves.crossings(t, go, half, "rise")
    if len(starts) != len(expected):
        raise waves.MeasureError(f"{len(starts)} read pulses, {len(expected)} expected")

    correct = 0
    splits = []
    delays = []
    outputs = []
    lags = []
    missing = []
    for number, (start, value) in enumerate(zip(starts, expected), 1):
        finish = min(start + HOLD, t[-1])
        read = int(waves.value_at(t, q, finish) > half)
        try:
            fire = waves.cross(t, sae, half, "rise", start)
        except waves.MeasureError:
            missing.append(number)
            continue
        if fire > finish:
            missing.append(number)
            continue
        correct += read == value
        split = waves.value_at(t, bl, fire) - waves.value_at(t, br, fire)
        splits.append(split if value else -split)
        delays.append(fire - start)
        lags.append(waves.cross(t, sae, half, "fall", fire) - waves.cross(t, go, half, "fall", start))
        edge = "rise" if value else "fall"
        try:
            change = waves.cross(t, q, half, edge, fire)
        except waves.MeasureError:
            continue
        if change < finish:
            outputs.append(change - fire)

    results = {"errors": len(expected) - correct}
    if missing:
        return results, f"no sae in read {missing[0]}"
    results["split_mv"] = min(splits) * 1e3
    results["sae_ns"] = max(delays) * 1e9
    results["sae_lag_ns"] = min(lags) * 1e9
    if outputs:
        results["q_ns"] = max(outputs) * 1e9
    return results, None


def run():
    table = waves.load(os.path.join(waves.run_dir(), "sense.dat"))
    results, failure = measure(table)
    for name, value in results.items():
        waves.emit(name, value)
    if failure:
        raise waves.MeasureError(failure)


if __name__ == "__main__":
    waves.main(run)
