"""Sign-off runs at once, from the cores that CI may use and the machine's memory.

CI runs the macro's configuration in one lane and the small configurations (the
sequencer alone, the drawn bit cell and bit slice) in a second lane beside it, or
every configuration in turn in one lane where a second lane would idle.
Prints three numbers: runs at once for the macro, runs at once for the small
configurations, and the number of lanes (1 or 2).
"""

import os
import sys

GIB_KB = 1024 * 1024

# largest run: a macro bench on the routed sequencer and the drawn columns (3.6 GiB
# resident, current bench at tt)
RUN_KB = 3.7 * GIB_KB

# largest run of the small configurations: the sequencer alone over a refresh
# interval (0.81 GiB peak, ctrl_refresh at tt); the slice and cell runs are smaller
SIDE_RUN_KB = 0.85 * GIB_KB

# the operating system, signoff and make
BASE_KB = 0.8 * GIB_KB

# CPU time of each configuration's whole signoff run and its longest single run,
# in minutes, from the run folders of CI runs on eight cores: the macro's minutes
# from the clean run of e8bab06 with four macro runs at once (README, CI), the
# longest macro run and the small configurations from the run of b29c61a with five
MACRO = {"minutes": 169.2, "longest": 16.5}
SIDE = [
    {"config": "sequencer", "minutes": 30.2, "longest": 10.2},
    {"config": "bitcell", "minutes": 0.2, "longest": 0.1},
    {"config": "bitslice", "minutes": 16.5, "longest": 3.8},
]


def memory_total(meminfo):
    for line in meminfo.splitlines():
        fields = line.split()
        if fields and fields[0] == "MemTotal:":
            return int(fields[1])
    raise ValueError("no MemTotal line in /proc/meminfo")


def macro_room(total_kb, side_jobs):
    """Macro runs that fit beside side_jobs small runs with a quarter of the memory free."""
    usable = 0.75 * total_kb - BASE_KB - side_jobs * SIDE_RUN_KB
    return int(usable // RUN_KB)


def lane_minutes(config, jobs):
    """Wall time of one configuration at jobs runs at once: its CPU time spread over
    the runs, but never shorter than its longest run."""
    return max(config["minutes"] / jobs, config["longest"])


def plan(total_kb, cores, macro=MACRO, side=SIDE):
    """(macro runs, small runs, lanes, estimated minutes) at once on a machine of
    total_kb and cores, whichever of one or two lanes finishes first."""
    if cores < 1:
        raise ValueError("no core to run on")
    if macro_room(total_kb, 0) < 1:
        raise ValueError(f"{total_kb / GIB_KB:.1f} GiB leave no room for one macro run with a quarter free")

    # one lane: every configuration in turn, each on every core
    serial_macro = min(cores, macro_room(total_kb, 0))
    best = (serial_macro, cores, 1,
            lane_minutes(macro, serial_macro) + sum(lane_minutes(config, cores) for config in side))

    # two lanes: the small configurations on side_jobs cores beside the macro
    for side_jobs in range(1, cores):
        macro_jobs = min(cores - side_jobs, macro_room(total_kb, side_jobs))
        if macro_jobs < 1:
            continue
        minutes = max(lane_minutes(macro, macro_jobs), sum(lane_minutes(config, side_jobs) for config in side))
        if minutes < best[3]:
            best = (macro_jobs, side_jobs, 2, minutes)
    return best


def usable_cores():
    """Cores that this process may run on: its affinity, so that taskset narrows them."""
    return len(os.sched_getaffinity(0))


def main():
    with open("/proc/meminfo") as meminfo:
        total = memory_total(meminfo.read())
    cores = usable_cores()
    macro_jobs, side_jobs, lanes, minutes = plan(total, cores)
    print(macro_jobs, side_jobs, lanes)
    print(f"signoff_jobs: {cores} cores, {total / GIB_KB:.1f} GiB: {lanes} lane(s), "
          f"{macro_jobs} macro and {side_jobs} small runs at once, about {minutes:.0f} minutes of sign-off",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"signoff_jobs: {error}", file=sys.stderr)
        sys.exit(1)
