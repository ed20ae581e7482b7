"""CPU time of a signoff run by bench, from its run folders.

Each ngspice run is single-threaded, so its wall time is its core time: from its
deck or command line (run.sp, run.log.cmd), written first, to its log (run.log),
written last. A command bench runs from command.log.cmd to command.log. A planted
fault's folder holds its build (build.log.cmd to build.log) and the reruns below
it; its own run.log spans those reruns and is not counted again. Runs are grouped
by the bench folder under spec/, with the faults' reruns under their own names.
"""

import os
import sys
from collections import defaultdict

STARTS = ("run.sp", "run.log.cmd")
# (first file, last file) of the other kinds of run
COMMAND = ("command.log.cmd", "command.log")
BUILD = ("build.log.cmd", "build.log")
FAULT = "patch.log.cmd"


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


def span_seconds(folder, names, starts, end):
    first = [os.path.getmtime(os.path.join(folder, name)) for name in starts if name in names]
    if end not in names:
        raise ValueError(f"{folder}: a run with no {end} did not finish")
    seconds = os.path.getmtime(os.path.join(folder, end)) - min(first)
    if seconds < 0:
        raise ValueError(f"{folder}: {end} is older than the run's start")
    return seconds


def runs_in(folder, names):
    """(label suffix, seconds) of each run whose files lie in one folder."""
    if FAULT in names:
        return [("build", span_seconds(folder, names, BUILD[:1], BUILD[1]))] if BUILD[0] in names else []
    runs = []
    if any(name in names for name in STARTS):
        runs.append(("", span_seconds(folder, names, STARTS, "run.log")))
    if COMMAND[0] in names:
        runs.append(("", span_seconds(folder, names, COMMAND[:1], COMMAND[1])))
    return runs


def minutes_by_bench(root):
    """{bench: (runs, minutes)} over every run folder below root."""
    if not os.path.isdir(root):
        raise ValueError(f"{root} is not a folder")
    table = defaultdict(lambda: [0, 0.0])
    for folder, _, names in os.walk(root):
        relative = os.path.relpath(folder, root)
        for suffix, seconds in runs_in(folder, names):
            bench = os.path.join(relative, suffix) if suffix else bench_of(relative)
            table[bench][0] += 1
            table[bench][1] += seconds / 60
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
