import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures as figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "flow_run")
REPORTS = os.path.join("reports", "sky130hd", "eupcram_ctrl", "base")
LOGS = os.path.join("logs", "sky130hd", "eupcram_ctrl", "base")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_known_run():
    values = figures.figures(RUN)
    # two routing faults, then one net and one pin of the last antenna check
    assert values["violations"] == 4
    assert values["slow_setup_ns"] == pytest.approx(0.421)
    assert values["slow_hold_ns"] == pytest.approx(0.1375)
    assert values["fast_setup_ns"] == pytest.approx(1.8)
    assert values["fast_hold_ns"] == pytest.approx(0.0625)
    # the fast corner's early derate is the smaller one
    assert values["derate_pct"] == pytest.approx(4.0)
    assert values["slow_power_uw"] == pytest.approx(752.0)
    assert values["fast_power_uw"] == pytest.approx(1080.0)


def test_clean_reports_give_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    log += "[INFO ANT-0001] Found 0 pin violations.\n"
    assert figures.drc_violations("", log) == 0
    assert figures.antenna_violations(log) == 0


def test_derate_takes_the_smaller_side_in_both_orders():
    base = "worst slack max 0.1\nworst slack min 0.2\n"
    assert figures.corner_timing(base + "derate late 1.0300 early 0.9500\n")[2] == pytest.approx(3.0)
    assert figures.corner_timing(base + "derate late 1.0500 early 0.9700\n")[2] == pytest.approx(3.0)


def test_negative_slacks_are_kept():
    text = "worst slack max -0.6108\nworst slack min -1.0312\nderate late 1.0500 early 0.9500\n"
    assert figures.corner_timing(text)[:2] == (-0.6108, -1.0312)


def test_route_log_and_report_must_agree():
    report = "violation type: Short\n\tsrcs: a b\n"
    with pytest.raises(ReportError, match="lists 1 violations"):
        figures.drc_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")


BROKEN = {
    "missing DRC report": (os.path.join(REPORTS, "5_route_drc.rpt"), None, "cannot read"),
    "garbled DRC report": (os.path.join(REPORTS, "5_route_drc.rpt"), "violation type: Short\n?? 3\n", "unreadable DRC"),
    "route log without count": (os.path.join(LOGS, "5_2_route.log"), "[INFO ANT-0002] Found 0 net violations.\n",
                                "final violation count"),
    "route log without antenna check": (os.path.join(LOGS, "5_2_route.log"),
                                        "[INFO DRT-0199]   Number of violations = 2.\n", "antenna"),
    "missing corner": ("timing_fast.rpt", None, "cannot read"),
    "no hold slack": ("timing_slow.rpt", "worst slack max 0.4\nderate late 1.0500 early 0.9500\n", "hold"),
    "garbled slack": ("timing_slow.rpt", "worst slack max 0.4\nworst slack min x\nderate late 1.0500 early 0.9500\n",
                      "hold"),
    "no derate": ("timing_slow.rpt", "worst slack max 0.4\nworst slack min 0.1\n", "derate"),
    "one power report": (os.path.join(REPORTS, "6_finish.rpt"),
                         "Total 1e-4 1e-4 1e-7 2.0e-04 100.0%\n", "power reports"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_run_fails(run, name):
    path, text, message = BROKEN[name]
    target = run / path
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    with pytest.raises(ReportError, match=message):
        figures.figures(run)


def test_command_prints_figures(capsys):
    assert figures.main([RUN]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 4" in lines
    assert "slow_setup_ns = 0.421" in lines
    assert "derate_pct = 4" in lines


def test_command_fails_on_missing_run(tmp_path):
    assert figures.main([str(tmp_path)]) == 1
