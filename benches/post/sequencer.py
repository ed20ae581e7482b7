"""Sequencer testbench and reset test of the model in Icarus, and their figures.

A compile error, a crash, a run that stops early or a log line that is not
read exits non-zero with no figure.
"""

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
DESIGN = ["rtl/eupcram_model.sv", "rtl/eupcram_ctrl.sv"]
BENCH = "benches/sequencer/sequencer_bench.sv"
RESET_TEST = "benches/sequencer/reset_test.sv"
CASES = "tests/cases/sequencer/*.ops"
# cell delays: the kit's unit delay (1 ns on every latch), and none
DELAYS = {"unit": "#1", "zero": ""}
SHOWN_LINES = 40

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+\w+\)$")
LOADED = re.compile(r"^loaded (\d+) lines from (\S+)$")
COMPLETED = re.compile(r"^completed (\d+) of (\d+) lines over (\d+) periods and (\d+) samples$")
MISMATCH = re.compile(r"^mismatch at -?[\d.]+ ns: ")
FAILURES = re.compile(r"^failures = (\d+)$")
CHECKED = re.compile(r"^checked (\d+) samples over (\d+) periods$")
UNKNOWN = re.compile(r"^unknown at -?[\d.]+ ns: ")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$")


class SimulationError(Exception):
    pass


def single(matches, what):
    if len(matches) != 1:
        raise SimulationError(f"{len(matches)} lines of {what}, one expected")
    return matches[0]


def read_lines(text, patterns):
    """Lines of the log sorted by pattern name; a line that matches none is an error."""
    found = {name: [] for name in patterns}
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        for name, pattern in patterns.items():
            match = pattern.match(line)
            if match:
                found[name].append(match)
                break
        else:
            raise SimulationError(f"unread line: {line}")
    return found


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip() and not FINISH.match(line)]
    return lines[-1] if lines else ""


def parse_bench(text):
    """Failures and mismatch lines of one bench log."""
    found = read_lines(text, {"loaded": LOADED, "completed": COMPLETED, "mismatch": MISMATCH,
                              "failures": FAILURES})
    loaded = int(single(found["loaded"], "loaded cases").group(1))
    completed = single(found["completed"], "completion")
    done, total = int(completed.group(1)), int(completed.group(2))
    if total != loaded or done != total:
        raise SimulationError(f"the bench took up {done} of {total} case lines ({loaded} loaded)")
    if int(completed.group(4)) == 0:
        raise SimulationError("the bench took no sample")
    failures = int(single(found["failures"], "failures").group(1))
    if failures != len(found["mismatch"]):
        raise SimulationError(f"failures = {failures} but {len(found['mismatch'])} mismatch lines")
    if not FAILURES.match(last_line(text)):
        raise SimulationError("the failures line is not the last of the run")
    return failures, [match.string for match in found["mismatch"]]


def parse_reset(text):
    """Unknown outputs and their lines of the reset test log."""
    found = read_lines(text, {"checked": CHECKED, "unknown": UNKNOWN, "unknowns": UNKNOWNS})
    if int(single(found["checked"], "samples checked").group(1)) == 0:
        raise SimulationError("the reset test took no sample")
    unknowns = int(single(found["unknowns"], "reset_unknowns").group(1))
    if not UNKNOWNS.match(last_line(text)):
        raise SimulationError("the reset_unknowns line is not the last of the run")
    if unknowns != len(found["unknown"]):
        raise SimulationError(f"reset_unknowns = {unknowns} but {len(found['unknown'])} unknown lines")
    return unknowns, [match.string for match in found["unknown"]]


def compile_top(top, source, design, out, delay):
    target = os.path.join(out, f"{top}_{delay}.vvp")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={DELAYS[delay]}", "-s", top, "-o", target,
               source] + design + [os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise SimulationError(f"iverilog failed on {top} ({delay} delay):\n{result.stderr.strip()}")
    return target


def simulate(program, arguments, log):
    result = subprocess.run(["vvp", "-n", program] + arguments, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise SimulationError(f"vvp exited with {result.returncode} ({log}):\n{tail}")
    return result.stdout


def show(lines, label, log):
    for line in lines[:SHOWN_LINES]:
        print(f"{label}: {line}")
    if len(lines) > SHOWN_LINES:
        print(f"{label}: {len(lines) - SHOWN_LINES} more in {log}")


def run(out, cases=None, design=DESIGN):
    """Figures of the bench over the case files and of the reset test."""
    cases = sorted(glob.glob(os.path.join(ROOT, CASES))) if cases is None else cases
    if not cases:
        raise SimulationError(f"no case file matches {CASES}")
    failures = 0
    unknowns = 0
    for delay in DELAYS:
        bench = compile_top("sequencer_bench", BENCH, design, out, delay)
        for case in cases:
            name = os.path.splitext(os.path.basename(case))[0]
            log = os.path.join(out, f"sequencer_bench_{delay}_{name}.log")
            count, lines = parse_bench(simulate(bench, [f"+cases={case}"], log))
            show(lines, f"{name}, {delay} delay", log)
            failures += count

        test = compile_top("reset_test", RESET_TEST, design, out, delay)
        log = os.path.join(out, f"reset_test_{delay}.log")
        count, lines = parse_reset(simulate(test, [], log))
        show(lines, f"reset test, {delay} delay", log)
        unknowns += count
    return {"failures": failures, "reset_unknowns": unknowns}


def main():
    out = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not out:
        print("sequencer: give SIGNOFF_DIR or a run folder", file=sys.stderr)
        return 2
    os.makedirs(out, exist_ok=True)
    try:
        figures = run(os.path.abspath(out))
    except (SimulationError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
