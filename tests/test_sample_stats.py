import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sample_stats  # noqa: E402

# 30 samples with a mean of 500, sample sigma of exactly 50 (15 at 450 and 15 at 550, scaled)
SPREAD = 50 * (29 / 30) ** 0.5
VALUES = [500 - SPREAD] * 15 + [500 + SPREAD] * 15


def write_samples(folder, corner, values, name="trip_mv"):
    for number, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir()
        (run / "post.log").write_text(f"{name} = {value:.9g}\nhold_mv = 600\n")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "sample_stats.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_known_mean_and_sigma(tmp_path):
    write_samples(tmp_path, "ss", VALUES)
    result = sample_stats.summarize(sample_stats.sample_runs(tmp_path, "ss", 30), "trip_mv", "low")
    assert result["mean"] == pytest.approx(500, abs=1e-6)
    assert result["sigma"] == pytest.approx(50, rel=1e-6)
    assert result["count"] == 30


def test_worst_in_both_orders():
    runs = [{"level": value} for value in (0.31, 0.35, 0.29, 0.33)]
    assert sample_stats.summarize(runs, "level", "low")["worst"] == 0.29
    assert sample_stats.summarize(runs, "level", "low")["sample"] == 3
    assert sample_stats.summarize(runs, "level", "high")["worst"] == 0.35
    assert sample_stats.summarize(runs[::-1], "level", "low")["worst"] == 0.29
    assert sample_stats.summarize(runs[::-1], "level", "high")["sample"] == 3


def test_printed_line(tmp_path):
    write_samples(tmp_path, "tt", [0.30, 0.32, 0.34], name="share_6")
    done = run_script(tmp_path, "tt", "share_6:high", "--samples", 3)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == ("share_6 at tt: mean 0.32, sigma 0.02, worst (high) 0.34 in sample 3, "
                                   "3 samples")


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "ss", VALUES)
    (tmp_path / "ss_sample_7" / "post.log").unlink()
    done = run_script(tmp_path, "ss", "trip_mv:low")
    assert done.returncode != 0
    assert "mean" not in done.stdout


def test_short_count_fails(tmp_path):
    write_samples(tmp_path, "ss", VALUES[:29])
    assert run_script(tmp_path, "ss", "trip_mv:low").returncode != 0


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "ss", VALUES)
    (tmp_path / "ss_sample_12" / "post.log").write_text("hold_mv = 600\n")
    assert run_script(tmp_path, "ss", "trip_mv:low").returncode != 0


def test_garbled_value_fails(tmp_path):
    write_samples(tmp_path, "ss", VALUES)
    (tmp_path / "ss_sample_3" / "post.log").write_text("trip_mv = 4x5.1\n")
    assert run_script(tmp_path, "ss", "trip_mv:low").returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run_script(tmp_path / "absent", "ss", "trip_mv:low").returncode != 0


def test_figure_without_direction_fails(tmp_path):
    write_samples(tmp_path, "ss", VALUES)
    assert run_script(tmp_path, "ss", "trip_mv").returncode != 0
