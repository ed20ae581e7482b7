import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import ctrl_smoke  # noqa: E402
from conftest import logic_steps  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
EDGE = 0.05
RESET_AT = 0.8
NAMES = ctrl_smoke.PULSES + ctrl_smoke.LEVELS + ctrl_smoke.ADDRESS + ctrl_smoke.DATA

# half indices in the bench's schedule
FIRST_SHARE = 13
FIRST_RECYCLE = 17
FIRST_READ = 20
SECOND_READ = 28
SECOND_SHARE = 35


def steps(t, changes, initial):
    """A logic level with 50 ps edges centred on each change time."""
    return logic_steps(t, changes, initial, VDD, EDGE)


def delay(name, value):
    if name in ("pre_n", "col_en"):
        return 0.5 if value else 0.2
    if name in ("ready", "clear"):
        return 0.4
    return 0.3


def reset_delay(name):
    return {"pre_n": 0.5, "col_en": 0.5, "clear": 0.6}.get(name, 0.4)


def synthetic(overrides=None):
    """Ideal outputs for the bench's schedule, with clock edges every 2.5 ns from 5 ns."""
    overrides = overrides or {}
    t = np.arange(0.0, 156.0, 0.005)
    halves, _ = ctrl_smoke.schedule(ctrl_smoke.OPERATIONS)
    starts = [5.0 + 2.5 * index for index in range(len(halves) + 1)]
    clock = [(when, 1 - index % 2) for index, when in enumerate(starts)]
    table = {"time": t * 1e-9, "clk": steps(t, clock, 0), "vddl": np.full_like(t, VDD)}

    reset = None
    for index, segments in enumerate(halves):
        if len(segments) > 1:
            reset = starts[index] + RESET_AT
    table["rst_n"] = steps(t, [(13.75, 1), (reset, 0), (reset + 5.5, 1)], 0)

    for name in NAMES:
        changes = []
        level = segments_level = halves[0][0].expected(name)
        for index, segments in enumerate(halves):
            for position, segment in enumerate(segments):
                value = segment.expected(name)
                if value is None or value == level:
                    continue
                if position == 0:
                    when = starts[index] + overrides.get((name, index), delay(name, value))
                else:
                    when = reset + reset_delay(name)
                changes.append((when, value))
                level = value
        table[name] = steps(t, changes, segments_level or 0)

    current = np.full_like(t, -50e-6)
    current[(t >= 35.0) & (t < 50.0)] = -100e-6
    table["i(vvddl)"] = current
    return table


def write_table(table, path):
    names = ["time"] + [f"v({name})" for name in ("clk", "rst_n", "vddl") + NAMES] + ["i(vvddl)"]
    columns = [table[name[2:-1]] if name.startswith("v(") else table[name] for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "benches/post/ctrl_smoke.py"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_ideal_schedule():
    figures = ctrl_smoke.measure_table(synthetic())
    assert figures["errors"] == 0
    assert figures["clk_to_wl_ns"] == pytest.approx(0.3, abs=0.005)
    # precharge ends 0.5 ns after the edge and share starts 0.3 ns after the next one
    assert figures["gap_ns"] == pytest.approx(2.3, abs=0.005)
    assert figures["reset_off_ns"] == pytest.approx(0.6, abs=0.005)
    assert figures["vddl_ua"] == pytest.approx(75.0, abs=0.5)


@pytest.mark.parametrize("half", [FIRST_READ, SECOND_READ])
def test_slowest_read_counts(half):
    figures = ctrl_smoke.measure_table(synthetic({("wl_en", half): 0.45}))
    assert figures["clk_to_wl_ns"] == pytest.approx(0.45, abs=0.005)


@pytest.mark.parametrize("half", [FIRST_SHARE, SECOND_SHARE])
def test_smallest_gap_of_either_write(half):
    figures = ctrl_smoke.measure_table(synthetic({("share", half): 0.1}))
    assert figures["gap_ns"] == pytest.approx(2.1, abs=0.005)


def test_overlap_is_negative():
    table = synthetic()
    t = table["time"] * 1e9
    # recycle held until 53.5 ns, past the precharge start at 52.7 ns
    table["recycle"][(t > 49.0) & (t < 53.5)] = VDD
    assert ctrl_smoke.measure_table(table)["gap_ns"] == pytest.approx(-0.8, abs=0.01)


def test_runt_between_samples_counts_two_edges():
    table = synthetic()
    t = table["time"] * 1e9
    table["share"][(t > 41.0) & (t < 41.2)] = VDD
    assert ctrl_smoke.measure_table(table)["errors"] == 2


def test_missing_pulse_counts():
    table = synthetic()
    t = table["time"] * 1e9
    table["recycle"][(t > 47.5) & (t < 51.0)] = 0.0
    assert ctrl_smoke.measure_table(table)["errors"] == 3


def test_address_change_while_busy_counts():
    table = synthetic()
    t = table["time"] * 1e9
    table["a_5"][(t > 95.3) & (t < 105.3)] = 0.0
    assert ctrl_smoke.measure_table(table)["errors"] == 4


def test_slow_reset_output():
    figures = ctrl_smoke.measure_table(synthetic())
    table = synthetic()
    t = table["time"] * 1e9
    reset = 5.0 + 2.5 * 47 + RESET_AT
    table["pre_n"] = np.where((t > reset) & (t < reset + 0.9), VDD, table["pre_n"])
    assert ctrl_smoke.measure_table(table)["reset_off_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["reset_off_ns"] < 0.9


def test_short_run_fails():
    table = synthetic()
    keep = table["time"] < 100e-9
    with pytest.raises(waves.MeasureError):
        ctrl_smoke.measure_table({name: values[keep] for name, values in table.items()})


def test_missing_vector_fails():
    table = synthetic()
    del table["rst_n"]
    with pytest.raises(waves.MeasureError):
        ctrl_smoke.measure_table(table)


def test_script_prints_figures(tmp_path):
    write_table(synthetic(), tmp_path / "ctrl_smoke.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "gap_ns = 2.3" in result.stdout


def test_script_fails_without_file(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_script_fails_on_garbled_file(tmp_path):
    shutil.copy(os.path.join(ROOT, "tests", "cases", "ctrl_smoke_garbled.dat"), tmp_path / "ctrl_smoke.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "measure failed" in result.stderr
