"""CPU time of a signoff run by bench, from its run folders.

Each ngspice or command run is single-threaded, so its wall time is its core time:
from its deck or command line (run.sp, run.log.cmd), written first, to its log
(run.log), written last. Runs are grouped by the bench folder under spec/, with
the faults' reruns under their own names.
"""

import os
import sys
from collections import defaultdict

STARTS = ("run.sp", "run.log.cmd")


def bench_of(relative):
    """Bench name of a run folder given relative to the signoff folder, with the
    path above its spec/ folder for a fault's rerun; a run outside spec/ (a
    fault's check) keeps its own path."""
    parts = relative.split(os.sep)
    if "spec" not in parts:
        return relative
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts):
        raise ValueError(f"{relative}: no bench below spec/")
    return os.sep.join(parts[:index] + [parts[index + 1]])


def run_seconds(folder, names):
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in STARTS if name in names]
    if "run.log" not in names:
        raise ValueError(f"{folder}: a run with no run.log did not finish")
    seconds = os.path.getmtime(os.path.join(folder, "run.log")) - min(starts)
    if seconds < 0:
        raise ValueError(f"{folder}: run.log is older than the run's deck")
    return seconds


def minutes_by_bench(root):
    """{bench: (runs, minutes)} over every run folder below root."""
    if not os.path.isdir(root):
        raise ValueError(f"{root} is not a folder")
    table = defaultdict(lambda: [0, 0.0])
    for folder, _, names in os.walk(root):
        if not any(name in names for name in STARTS):
            continue
        bench = bench_of(os.path.relpath(folder, root))
        table[bench][0] += 1
        table[bench][1] += run_seconds(folder, names) / 60
    if not table:
        raise ValueError(f"{root} holds no run folder")
    return {bench: (runs, minutes) for bench, (runs, minutes) in table.items()}


def main(roots):
    total = 0.0
    print("| Bench | Runs | Core-minutes |")
    print("| --- | --- | --- |")
    rows = {}
    for root in roots:
        for bench, (runs, minutes) in minutes_by_bench(root).items():
            name = f"{os.path.basename(os.path.normpath(root))}: {bench}"
            rows[name] = (runs, minutes)
    for name, (runs, minutes) in sorted(rows.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {minutes:.1f} |")
        total += minutes
    print(f"| total | {sum(runs for runs, _ in rows.values())} | {total:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: run_minutes.py SIGNOFF_FOLDER...", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        sys.exit(1)
