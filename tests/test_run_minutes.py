import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import run_minutes  # noqa: E402


def make_run(folder, start, stop, deck="run.sp"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / "run.log", (stop, stop))


def test_minutes_summed_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "charge" / "tt", 1000, 1000 + 600)
    make_run(tmp_path / "spec" / "charge" / "ss", 1000, 1000 + 900)
    make_run(tmp_path / "spec" / "read" / "ss", 2000, 2000 + 60, deck="run.log.cmd")
    table = run_minutes.minutes_by_bench(tmp_path)
    assert table["charge"] == (2, pytest.approx(25.0))
    assert table["read"] == (1, pytest.approx(1.0))


def test_start_is_the_earlier_of_deck_and_command(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    make_run(folder, 1000, 1300)
    (folder / "run.log.cmd").write_text("cmd\n")
    os.utime(folder / "run.log.cmd", (940, 940))
    assert run_minutes.minutes_by_bench(tmp_path)["model"] == (1, pytest.approx(6.0))


def test_fault_reruns_keep_their_own_name(tmp_path):
    make_run(tmp_path / "faults" / "pump_half" / "spec" / "model" / "tt", 0, 120)
    make_run(tmp_path / "spec" / "model" / "tt", 0, 60)
    table = run_minutes.minutes_by_bench(tmp_path)
    assert table["model"] == (1, pytest.approx(1.0))
    assert table[os.path.join("faults", "pump_half", "model")] == (1, pytest.approx(2.0))


def test_run_outside_spec_keeps_its_path(tmp_path):
    make_run(tmp_path / "faults" / "crossed", 0, 30, deck="run.log.cmd")
    assert run_minutes.minutes_by_bench(tmp_path) == {os.path.join("faults", "crossed"): (1, pytest.approx(0.5))}


@pytest.mark.parametrize("start", ["run.sp", "run.log.cmd", "command.log.cmd"])
def test_unfinished_run_fails(tmp_path, start):
    folder = tmp_path / "spec" / "charge" / "tt"
    folder.mkdir(parents=True)
    (folder / start).write_text("* deck\n")
    with pytest.raises(ValueError):
        run_minutes.minutes_by_bench(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "spec" / "charge" / "tt", 1000, 900)
    with pytest.raises(ValueError):
        run_minutes.minutes_by_bench(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_minutes.minutes_by_bench(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_minutes.py"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_table_largest_first(tmp_path):
    make_run(tmp_path / "eupcram" / "spec" / "read" / "ss", 0, 60)
    make_run(tmp_path / "eupcram" / "spec" / "charge" / "tt", 0, 600)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_minutes.py"), str(tmp_path / "eupcram")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    rows = [line for line in result.stdout.splitlines() if line.startswith("| eupcram")]
    assert rows == ["| eupcram: charge | 1 | 10.0 |", "| eupcram: read | 1 | 1.0 |"]
    assert result.stdout.splitlines()[-1] == "| total | 2 | 11.0 |"


def test_command_bench_from_its_command_line_to_its_log(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    for name, stamp in (("command.log.cmd", 100), ("command.log", 220)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    assert run_minutes.minutes_by_bench(tmp_path) == {"model": (1, pytest.approx(2.0))}


def test_fault_counts_its_build_and_reruns_once(tmp_path):
    fault = tmp_path / "faults" / "half"
    make_run(fault, 0, 600, deck="run.log.cmd")
    for name, stamp in (("patch.log.cmd", 0), ("build.log.cmd", 0), ("build.log", 90)):
        (fault / name).write_text("x\n")
        os.utime(fault / name, (stamp, stamp))
    make_run(fault / "run" / "spec" / "snm" / "tt", 100, 160)
    make_run(fault / "run" / "spec" / "snm" / "ss", 100, 220)
    table = run_minutes.minutes_by_bench(tmp_path)
    assert table == {os.path.join("faults", "half", "build"): (1, pytest.approx(1.5)),
                     os.path.join("faults", "half", "run", "snm"): (2, pytest.approx(3.0))}
