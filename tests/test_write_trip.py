import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import waves  # noqa: E402
import write_trip  # noqa: E402


def sweep_down(trip, supply=1.62):
    bl = np.linspace(supply, 0.0, 1621)
    swing = np.tanh((bl - trip) / 0.02)
    q = supply / 2 * (1 + swing)
    qb = supply / 2 * (1 - swing)
    return bl, q, qb


def test_known_trip():
    assert write_trip.trip_voltage(*sweep_down(0.4503)) == pytest.approx(0.4503, abs=1e-4)


def test_first_crossing_counts():
    bl = np.linspace(1.62, 0.0, 1621)
    split = np.where(bl > 0.6, 1.0, np.where(bl > 0.3, -1.0, 1.0)) * np.abs(bl - 0.6)
    q = 0.8 + split / 2
    qb = 0.8 - split / 2
    assert write_trip.trip_voltage(bl, q, qb) == pytest.approx(0.6, abs=1e-3)


def test_cell_holding_zero_is_refused():
    bl, q, qb = sweep_down(0.45)
    with pytest.raises(waves.MeasureError):
        write_trip.trip_voltage(bl, qb, q)


def test_rising_sweep_is_refused():
    bl, q, qb = sweep_down(0.45)
    with pytest.raises(waves.MeasureError):
        write_trip.trip_voltage(bl[::-1], q[::-1], qb[::-1])


def test_cell_that_never_flips_is_refused():
    bl, q, qb = sweep_down(-0.2)
    with pytest.raises(waves.MeasureError):
        write_trip.trip_voltage(bl, q, qb)


def run_measure(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/post/write_trip.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_figure_from_file(tmp_path):
    bl, q, qb = sweep_down(0.45)
    rows = np.column_stack((bl, bl, q, qb))
    lines = ["v-sweep v(bl) v(xcell.q) v(xcell.qb)"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (tmp_path / "write_trip.dat").write_text("\n".join(lines) + "\n")
    done = run_measure(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "trip_mv = 450"


def test_missing_file_fails(tmp_path):
    done = run_measure(tmp_path)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "write_trip.dat").write_text((ROOT / "tests" / "cases" / "write_trip_garbled.dat").read_text())
    done = run_measure(tmp_path)
    assert done.returncode != 0
    assert "trip_mv" not in done.stdout
