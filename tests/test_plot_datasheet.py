import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_datasheet  # noqa: E402
import waves  # noqa: E402

SWEEP = os.path.join(os.path.dirname(__file__), "cases", "datasheet_sweep")


def test_sweep_points_pair_each_deck_with_its_figure():
    points = sorted(plot_datasheet.sweep_points(SWEEP))
    assert points == [(1.62, -40.0, 3.28), (1.98, 125.0, 2.0)]


def test_figures_reads_name_value_lines():
    log = os.path.join(SWEEP, "spec", "read", "ss_temp_125.0_vdd_1.98", "post.log")
    assert plot_datasheet.figures(log) == {"access_ns": 2.0, "wordline_ns": 0.77}


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        plot_datasheet.sweep_points(str(tmp_path))


def test_deck_without_temperature_fails(tmp_path):
    shutil.copytree(SWEEP, tmp_path / "sweep")
    deck = tmp_path / "sweep" / "spec" / "read" / "ss_temp_125.0_vdd_1.98" / "run.sp"
    deck.write_text("* read deck head\n.param vdd=1.98\n")
    with pytest.raises(waves.MeasureError):
        plot_datasheet.sweep_points(str(tmp_path / "sweep"))


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("ngspice finished\n")
    with pytest.raises(waves.MeasureError):
        plot_datasheet.figures(str(log))
