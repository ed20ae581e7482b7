"""Bit-line charge of the bit slice alone: recycling writes against fast writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import charge  # noqa: E402
import pattern  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402


def measure():
    table = waves.load(os.path.join(waves.run_dir(), "slice.dat"))
    for name, value in charge.write_figures(table, schedule.slice_traffic(), pattern.supply()).items():
        waves.emit(name, value)


if __name__ == "__main__":
    waves.main(measure)
