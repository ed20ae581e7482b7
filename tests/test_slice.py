import pytest

import schedule
from conftest import post_exit_on_case, run_post, write_dat
from test_charge import VDD, synthetic_charge


def slice_table(ratios):
    return synthetic_charge(ratios, ops=schedule.slice_traffic())


def test_worst_write_of_the_slice_traffic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_dat(tmp_path / "slice.dat", slice_table({2: 0.71, 8: 0.69}))
    code, figures = run_post("slice.py", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(0.71, rel=0.01)
    assert figures["fast_fc"] == pytest.approx(50, rel=0.01)


@pytest.mark.parametrize("ratios", [{1: 0.75, 9: 0.70}, {1: 0.70, 9: 0.75}])
def test_worst_write_in_either_order(tmp_path, monkeypatch, ratios):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_dat(tmp_path / "slice.dat", slice_table(ratios))
    assert run_post("slice.py", tmp_path)[1]["ratio"] == pytest.approx(0.75, rel=0.01)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert run_post("slice.py", tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post_exit_on_case("slice.py", "garbled.dat", "slice.dat", tmp_path) != 0
