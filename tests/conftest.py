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


def run_post(script, folder):
    """Exit code and printed figures of a measurement script run on a folder."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", script)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures
