import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

CASES = os.path.join(ROOT, "tests", "cases")


def write_dat(path, columns):
    """A wrdata file of the given columns, in the format ngspice writes."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def run_post(script, folder, *args):
    """Exit code and printed figures of a measurement script run on a folder."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", script), *args], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def logic_steps(t, changes, initial, vdd, edge):
    """A logic level on the times t with edges of the given width centred on each
    (time, level) change."""
    times, values = [t[0]], [initial * vdd]
    for when, value in sorted(changes):
        times += [when - edge / 2, when + edge / 2]
        values += [values[-1], value * vdd]
    times.append(t[-1])
    values.append(values[-1])
    return np.interp(t, times, values)


def post_exit_on_case(script, case, name, folder, *args):
    """Exit code of a measurement script run on a test case copied in as its wrdata file."""
    with open(os.path.join(CASES, case)) as source:
        (folder / name).write_text(source.read())
    return run_post(script, folder, *args)[0]
