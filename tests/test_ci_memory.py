import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import memory_peak  # noqa: E402
import signoff_jobs  # noqa: E402

GIB = 1024 * 1024


def test_lowest_sample_is_the_peak_in_either_order():
    assert memory_peak.peak(f"{24 * GIB} {20 * GIB}\n{24 * GIB} {6 * GIB}\n") == (24 * GIB, 6 * GIB, 2)
    assert memory_peak.peak(f"{24 * GIB} {6 * GIB}\n{24 * GIB} {20 * GIB}\n") == (24 * GIB, 6 * GIB, 2)


def test_printed_figures(tmp_path):
    log = tmp_path / "memory.log"
    log.write_text(f"{24 * GIB} {18 * GIB}\n{24 * GIB} {6 * GIB}\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "memory_peak.py"), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["memory_peak_used_gb"]) == pytest.approx(18.0)
    assert float(figures["memory_free_at_peak_pct"]) == pytest.approx(25.0)


@pytest.mark.parametrize("text", ["", "24000000\n", "24000000 six\n", "free 1 2\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "memory.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "memory_peak.py"), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "memory_peak.py"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_eight_cores_take_two_lanes_within_the_memory():
    total = 24 * GIB
    macro, side, lanes, _ = signoff_jobs.plan(total, 8)
    assert (macro, side, lanes) == (4, 2, 2)
    used = signoff_jobs.BASE_KB + macro * signoff_jobs.RUN_KB + side * signoff_jobs.SIDE_RUN_KB
    assert used <= 0.75 * total
    # one more macro run would eat into the free quarter
    assert used + signoff_jobs.RUN_KB > 0.75 * total


def test_two_cores_take_one_lane_on_both():
    macro, side, lanes, minutes = signoff_jobs.plan(24 * GIB, 2)
    assert (macro, side, lanes) == (2, 2, 1)
    # every configuration in turn on both cores, not the macro alone on one
    expected = signoff_jobs.lane_minutes(signoff_jobs.MACRO, 2) + sum(
        signoff_jobs.lane_minutes(config, 2) for config in signoff_jobs.SIDE)
    assert minutes == pytest.approx(expected)


def test_lane_minutes_spread_over_runs_but_not_below_the_longest():
    config = {"minutes": 60.0, "longest": 10.0}
    assert signoff_jobs.lane_minutes(config, 2) == pytest.approx(30.0)
    assert signoff_jobs.lane_minutes(config, 12) == pytest.approx(10.0)


def test_lanes_balanced_by_their_minutes_in_either_order():
    heavy = {"minutes": 80.0, "longest": 10.0}
    light = {"minutes": 8.0, "longest": 6.0}
    # long single runs favour two lanes, and the heavier lane gets the larger share
    assert signoff_jobs.plan(64 * GIB, 6, heavy, [light])[:3] == (5, 1, 2)
    assert signoff_jobs.plan(64 * GIB, 6, light, [heavy])[:3] == (1, 5, 2)


def test_short_runs_take_one_lane():
    heavy = {"minutes": 80.0, "longest": 5.0}
    light = {"minutes": 8.0, "longest": 2.0}
    macro, side, lanes, minutes = signoff_jobs.plan(64 * GIB, 6, heavy, [light])
    assert (macro, side, lanes) == (6, 6, 1)
    assert minutes == pytest.approx(80.0 / 6 + 2.0)


def test_one_core_runs_one_lane():
    assert signoff_jobs.plan(64 * GIB, 1)[:3] == (1, 1, 1)


def test_memory_bounds_the_macro_runs():
    macro, side, lanes, _ = signoff_jobs.plan(8 * GIB, 8)
    assert macro == 1
    assert signoff_jobs.BASE_KB + macro * signoff_jobs.RUN_KB <= 0.75 * 8 * GIB


def test_too_small_a_machine_fails():
    with pytest.raises(ValueError):
        signoff_jobs.plan(4 * GIB, 8)
    with pytest.raises(ValueError):
        signoff_jobs.plan(24 * GIB, 0)


def test_planned_from_the_affinity():
    cores = sorted(os.sched_getaffinity(0))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "signoff_jobs.py")], capture_output=True,
                            text=True, preexec_fn=lambda: os.sched_setaffinity(0, cores[:1]))
    assert result.returncode == 0
    assert result.stdout.split() == ["1", "1", "1"]
    assert "1 cores" in result.stderr


def test_meminfo_without_total_fails():
    assert signoff_jobs.memory_total("MemFree: 10 kB\nMemTotal:       24000000 kB\n") == 24000000
    with pytest.raises(ValueError):
        signoff_jobs.memory_total("MemFree: 10 kB\n")
