"""Mean, sigma and worst of bench figures over the mismatch samples of a signoff sim run.

    python3 tools/sample_stats.py build/mismatch/write_trip/spec/write_trip ss trip_mv:low
"""

import argparse
import math
import os
import re
import sys

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
DIRECTIONS = ("low", "high")


class StatsError(Exception):
    pass


def read_figures(path):
    """Figures printed as 'name = number' in a run's post.log."""
    if not os.path.isfile(path):
        raise StatsError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise StatsError(f"{path}: {name} = {text} is not a number") from None
            if not math.isfinite(value):
                raise StatsError(f"{path}: {name} is not finite")
            figures[name] = value
    return figures


def sample_runs(folder, corner, count):
    """Figures of each sample run, in sample order. Samples are numbered from 1, and
    every number up to count must be there."""
    if not os.path.isdir(folder):
        raise StatsError(f"{folder}: no such folder")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(folder)) if match)
    if numbers != list(range(1, count + 1)):
        raise StatsError(f"{folder}: samples {numbers[:3]}... ({len(numbers)}) at {corner}, expected 1 to {count}")
    return [read_figures(os.path.join(folder, f"{corner}_sample_{number}", "post.log")) for number in numbers]


def summarize(runs, figure, direction):
    """Mean, sample sigma, and the worst value with its sample number, lowest or highest."""
    if direction not in DIRECTIONS:
        raise StatsError(f"worst must be low or high, not {direction!r}")
    values = []
    for number, figures in enumerate(runs, 1):
        if figure not in figures:
            raise StatsError(f"sample {number} has no {figure}")
        values.append(figures[figure])
    if len(values) < 2:
        raise StatsError(f"{len(values)} samples of {figure}, at least 2 needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    pick = min if direction == "low" else max
    worst = pick(values)
    return {"mean": mean, "sigma": sigma, "worst": worst, "sample": values.index(worst) + 1, "count": len(values)}


def parse_figure(text):
    name, _, direction = text.partition(":")
    if not name or direction not in DIRECTIONS:
        raise StatsError(f"{text!r}: give a figure as NAME:low or NAME:high")
    return name, direction


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the bench's folder under spec/ of the run")
    parser.add_argument("corner")
    parser.add_argument("figures", nargs="+", help="NAME:low or NAME:high, the side that is worst")
    parser.add_argument("--samples", type=int, default=30)
    options = parser.parse_args(argv)
    try:
        wanted = [parse_figure(text) for text in options.figures]
        runs = sample_runs(options.folder, options.corner, options.samples)
        for name, direction in wanted:
            result = summarize(runs, name, direction)
            print(f"{name} at {options.corner}: mean {result['mean']:.6g}, sigma {result['sigma']:.4g}, "
                  f"worst ({direction}) {result['worst']:.6g} in sample {result['sample']}, "
                  f"{result['count']} samples")
    except StatsError as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
