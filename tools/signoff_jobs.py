"""Number of sign-off runs at once that leaves a quarter of the memory free."""

import os
import sys

# largest run: a macro bench on the routed sequencer (3.06 GB peak at tt)
RUN_KB = 3.1 * 1024 * 1024

# the operating system and signoff itself
BASE_KB = 1.5 * 1024 * 1024


def memory_total(meminfo):
    for line in meminfo.splitlines():
        fields = line.split()
        if fields and fields[0] == "MemTotal:":
            return int(fields[1])
    raise ValueError("no MemTotal line in /proc/meminfo")


def jobs(total_kb, cores):
    usable = 0.75 * total_kb - BASE_KB
    if usable < RUN_KB:
        raise ValueError(f"{total_kb / 1048576:.1f} GB leave no room for one run with a quarter free")
    return max(1, min(cores, int(usable // RUN_KB)))


def main():
    with open("/proc/meminfo") as meminfo:
        total = memory_total(meminfo.read())
    print(jobs(total, os.cpu_count() or 1))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"signoff_jobs: {error}", file=sys.stderr)
        sys.exit(1)
