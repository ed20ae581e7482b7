import os

import numpy as np
import pytest

import waves
from conftest import CASES


def ramp():
    t = np.linspace(0, 10e-9, 1001)
    return t, t / 10e-9 * 1.8


def test_rising_crossing_of_a_ramp():
    t, y = ramp()
    assert waves.cross(t, y, 0.9, "rise") == pytest.approx(5e-9, rel=1e-6)


def test_falling_edge_is_not_a_rising_one():
    t, y = ramp()
    with pytest.raises(waves.MeasureError):
        waves.cross(t, y, 0.9, "fall")
    assert waves.cross(t, 1.8 - y, 0.9, "fall") == pytest.approx(5e-9, rel=1e-6)


def test_crossing_after_a_time():
    t = np.linspace(0, 4, 401)
    y = np.sin(2 * np.pi * t / 2)
    assert waves.cross(t, y, 0.0, "rise", after=1.0) == pytest.approx(2.0, abs=1e-3)


def test_integral_of_a_constant_current():
    t = np.linspace(0, 10e-9, 11)
    current = np.full_like(t, 2e-6)
    assert waves.integrate(t, current, 2.5e-9, 7.5e-9) == pytest.approx(1e-14, rel=1e-9)


def test_window_outside_the_run_fails():
    t, y = ramp()
    with pytest.raises(waves.MeasureError):
        waves.integrate(t, y, 5e-9, 20e-9)


def test_window_max_sees_a_peak_in_either_half():
    t = np.linspace(0, 10, 11)
    first = np.zeros_like(t)
    first[3] = 0.4
    second = np.zeros_like(t)
    second[7] = 0.4
    assert waves.window_max(t, first, 0, 10) == waves.window_max(t, second, 0, 10) == 0.4
    assert waves.window_max(t, first, 5, 10) == 0.0


def test_load_reads_names_and_aliases(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vsup)\n 0 1 2\n 1 3 4\n")
    table = waves.load(str(path))
    assert list(table["a"]) == [1, 3]
    assert list(table["v(a)"]) == [1, 3]
    assert list(table["i(vsup)"]) == [2, 4]


def test_branch_currents_read_as_source_currents(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time time vvdd#branch\n 0 0 -1e-6\n 1 1 -2e-6\n")
    assert list(waves.load(str(path))["i(vvdd)"]) == [-1e-6, -2e-6]


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_such_file.dat"])
def test_bad_files_fail(name):
    with pytest.raises(waves.MeasureError):
        waves.load(os.path.join(CASES, name))


def test_missing_vector_fails():
    with pytest.raises(waves.MeasureError):
        waves.column({"time": np.zeros(2)}, "sae")


def test_emit_refuses_nan(capsys):
    with pytest.raises(waves.MeasureError):
        waves.emit("ratio", float("nan"))
    waves.emit("ratio", 0.655)
    assert capsys.readouterr().out == "ratio = 0.655\n"


def test_extracted_inner_node_is_found_by_its_schematic_name():
    table = {"xslice.xpump_out": np.array([1.0, 2.0])}
    assert waves.column(table, "xslice.xpump.out")[1] == 2.0


def test_missing_inner_node_fails():
    with pytest.raises(waves.MeasureError):
        waves.column({"xslice.xpump_out": np.array([1.0])}, "xslice.xpump.cap1")
