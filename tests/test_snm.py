import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import snm  # noqa: E402
import waves  # noqa: E402

STEEP = 1e-3


def step(level, points=2001):
    """An inverter of near-infinite gain switching at level, on a 1 V supply."""
    sweep = np.linspace(0.0, 1.0, points)
    return sweep, np.clip(0.5 - (sweep - level) / STEEP, 0.0, 1.0)


def butterfly(forward_level, inverse_level):
    sweep, qb = step(forward_level)
    _, q = step(inverse_level)
    return (sweep, qb), (q, sweep)


def test_upper_lobe_smaller():
    # upper lobe min(0.4, 1 - 0.5), lower lobe min(1 - 0.4, 0.5)
    assert snm.largest_square(*butterfly(0.4, 0.5)) == pytest.approx(0.4, abs=2e-3)


def test_lower_lobe_smaller():
    # upper lobe min(0.65, 1 - 0.55), lower lobe min(1 - 0.65, 0.55)
    assert snm.largest_square(*butterfly(0.65, 0.55)) == pytest.approx(0.35, abs=2e-3)


def test_closed_lobe_gives_zero():
    sweep = np.linspace(0.0, 1.0, 501)
    assert snm.largest_square((sweep, 1.0 - sweep), (1.0 - sweep, sweep)) == pytest.approx(0.0, abs=1e-9)


def test_rising_curve_is_refused():
    sweep = np.linspace(0.0, 1.0, 501)
    rising = np.concatenate((np.full(250, 0.2), np.full(251, 1.0)))
    with pytest.raises(waves.MeasureError):
        snm.largest_square((sweep, 1.0 - sweep), (rising, sweep))


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_measure(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/post/snm.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_figures_from_file(tmp_path):
    sweep, read_qb = step(0.4)
    _, read_q = step(0.5)
    _, hold_qb = step(0.65)
    _, hold_q = step(0.55)
    names = ["v-sweep", "v(sweep)", "v(xread_q.qb)", "v(xread_qb.q)", "v(xhold_q.qb)", "v(xhold_qb.q)"]
    write_table(tmp_path / "snm.dat", names, [sweep, sweep, read_qb, read_q, hold_qb, hold_q])
    done = run_measure(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["read_mv"]) == pytest.approx(400, abs=2)
    assert float(figures["hold_mv"]) == pytest.approx(350, abs=2)


def test_missing_file_fails(tmp_path):
    done = run_measure(tmp_path)
    assert done.returncode != 0
    assert "read_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "snm.dat").write_text((ROOT / "tests" / "cases" / "snm_garbled.dat").read_text())
    done = run_measure(tmp_path)
    assert done.returncode != 0
    assert "read_mv" not in done.stdout


def test_missing_column_fails(tmp_path):
    sweep, qb = step(0.4)
    write_table(tmp_path / "snm.dat", ["v-sweep", "v(sweep)", "v(xread_q.qb)"], [sweep, sweep, qb])
    done = run_measure(tmp_path)
    assert done.returncode != 0
