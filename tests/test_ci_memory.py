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


def test_jobs_leave_a_quarter_free():
    total = 24 * GIB
    macro, side = signoff_jobs.jobs(total, 8)
    assert (macro, side) == (5, 2)
    used = signoff_jobs.BASE_KB + macro * signoff_jobs.RUN_KB + side * signoff_jobs.SIDE_RUN_KB
    assert used <= 0.75 * total
    # one more macro run would eat into the free quarter
    assert used + signoff_jobs.RUN_KB > 0.75 * total


def test_jobs_bounded_by_cores():
    assert signoff_jobs.jobs(64 * GIB, 2) == (1, 1)
    assert signoff_jobs.jobs(64 * GIB, 8) == (6, 2)
    assert signoff_jobs.jobs(8 * GIB, 8) == (1, 2)


def test_too_small_a_machine_fails():
    with pytest.raises(ValueError):
        signoff_jobs.jobs(4 * GIB, 8)


def test_meminfo_without_total_fails():
    assert signoff_jobs.memory_total("MemFree: 10 kB\nMemTotal:       24000000 kB\n") == 24000000
    with pytest.raises(ValueError):
        signoff_jobs.memory_total("MemFree: 10 kB\n")
