"""Writes doc/charge_per_write.png from a charge bench run folder.

    python3 tools/plot_charge.py build/signoff/eupcram.sim.charge/spec/charge/tt
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import charge  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402


def main(folder, out):
    table = waves.load(os.path.join(folder, "charge.dat"))
    recycling, fast = charge.traffic(schedule.charge())

    def lines(slot):
        columns, data_lines, _ = charge.write_charges(table, slot)
        return (sum(columns) + data_lines) * 1e15

    reference = sum(lines(s) for s in fast) / len(fast)
    ratios = [lines(s) / reference for s in recycling]
    labels = [f"{k + 1}" for k in range(len(recycling) - 1)] + ["after idle"]

    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    axis.bar(range(len(ratios)), ratios, color="#4c72b0")
    axis.axhline(0.7, color="#c44e52", linestyle="--", label="limit at tt, 0.7")
    axis.axhline(1 - 2 * 4.97 / (4 + 5 * 4.97), color="#55a868", linestyle=":", label="1 - r for a = 4.97")
    axis.set_xticks(range(len(ratios)), labels, fontsize=8)
    axis.set_ylim(0.5, 0.85)
    axis.set_xlabel("recycling write of the charge traffic")
    axis.set_ylabel("charge / fast write")
    axis.set_title(f"bit-line charge per recycling write, {os.path.basename(folder)}, schematic", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/charge_per_write.png")
