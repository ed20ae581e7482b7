"""Lowest available memory over a sampled run, from lines of 'total available' in kB."""

import sys


def peak(text):
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise ValueError(f"line {number} is not 'total available': {line!r}")
        samples.append((int(fields[0]), int(fields[1])))
    if not samples:
        raise ValueError("no memory samples")
    total = samples[0][0]
    lowest = min(available for _, available in samples)
    return total, lowest, len(samples)


def main(path):
    with open(path) as log:
        total, lowest, count = peak(log.read())
    gib = 1024 * 1024
    print(f"memory_total_gb = {total / gib:.2f}")
    print(f"memory_peak_used_gb = {(total - lowest) / gib:.2f}")
    print(f"memory_free_at_peak_pct = {100 * lowest / total:.1f}")
    print(f"memory_samples = {count}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: memory_peak.py LOG", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"memory_peak: {error}", file=sys.stderr)
        sys.exit(1)
