"""Sign-off runs at once that leave a quarter of the memory free.

CI runs the macro's configuration in one lane and the small configurations (the
sequencer alone, the drawn bit cell and bit slice) in a second lane beside it.
Prints two numbers: runs at once for the macro lane, then for the second lane.
"""

import os
import sys

GIB_KB = 1024 * 1024

# largest run: a macro bench on the routed sequencer (2.87 GiB peak, current bench at tt)
RUN_KB = 3.0 * GIB_KB

# largest run of the second lane: the sequencer alone over a refresh interval
# (0.81 GiB peak, ctrl_refresh at tt); the slice and cell runs are smaller
SIDE_RUN_KB = 0.85 * GIB_KB
SIDE_JOBS = 2

# the operating system, signoff and make
BASE_KB = 0.8 * GIB_KB


def memory_total(meminfo):
    for line in meminfo.splitlines():
        fields = line.split()
        if fields and fields[0] == "MemTotal:":
            return int(fields[1])
    raise ValueError("no MemTotal line in /proc/meminfo")


def jobs(total_kb, cores):
    """(macro runs, second-lane runs) at once on a machine of total_kb and cores."""
    side = max(1, min(SIDE_JOBS, cores - 1))
    usable = 0.75 * total_kb - BASE_KB - side * SIDE_RUN_KB
    if usable < RUN_KB:
        raise ValueError(f"{total_kb / GIB_KB:.1f} GiB leave no room for one macro run with a quarter free")
    return max(1, min(cores - side, int(usable // RUN_KB))), side


def main():
    with open("/proc/meminfo") as meminfo:
        total = memory_total(meminfo.read())
    macro, side = jobs(total, os.cpu_count() or 1)
    print(macro, side)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"signoff_jobs: {error}", file=sys.stderr)
        sys.exit(1)
