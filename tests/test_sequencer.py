import os
import pytest

from conftest import CASES, ROOT

import sequencer  # noqa: E402

def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


# bench log

def test_bench_log_gives_its_failures():
    failures, lines = sequencer.parse_bench(case_text("sequencer_bench.log"))
    assert failures == 3
    assert lines[2].startswith("mismatch at 51.70 ns: dout")


@pytest.mark.parametrize("start", ["loaded", "completed", "failures"])
def test_bench_log_without_a_line_fails(start):
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_bench(without(case_text("sequencer_bench.log"), start))


def test_bench_log_that_stops_early_fails():
    text = case_text("sequencer_bench.log").replace("completed 8 of 8", "completed 7 of 8")
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_bench(text)


def test_bench_log_with_a_wrong_count_fails():
    text = case_text("sequencer_bench.log").replace("failures = 3", "failures = 2")
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_bench(text)


def test_bench_log_with_an_unread_line_fails():
    text = case_text("sequencer_bench.log").replace("completed", "WARNING: timing check\ncompleted")
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_bench(text)


def test_bench_log_with_output_after_the_figure_fails():
    text = case_text("sequencer_bench.log") + "mismatch at 200.00 ns: wen is 1, expected 0 (idle period 1, low half)\n"
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_bench(text)


# reset test log

def test_reset_log_gives_its_unknowns():
    unknowns, lines = sequencer.parse_reset(case_text("sequencer_reset.log"))
    assert unknowns == 2
    assert "a[5] is z" in lines[1]


@pytest.mark.parametrize("start", ["checked", "reset_unknowns"])
def test_reset_log_without_a_line_fails(start):
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_reset(without(case_text("sequencer_reset.log"), start))


def test_reset_log_with_a_wrong_count_fails():
    text = case_text("sequencer_reset.log").replace("reset_unknowns = 2", "reset_unknowns = 0")
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_reset(text)


def test_garbled_reset_log_fails():
    with pytest.raises(sequencer.SimulationError):
        sequencer.parse_reset(case_text("garbled.dat"))


# the bench itself

def test_clean_design_gives_no_failure(tmp_path):
    figures = sequencer.run(str(tmp_path), [os.path.join(CASES, "sequencer_short.ops")])
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_early_recycle_pulse_is_counted(tmp_path):
    with open(os.path.join(ROOT, "rtl", "eupcram_ctrl.sv")) as handle:
        source = handle.read()
    early = source.replace(".CLK(clk_n), .GATE(third)", ".CLK(clk_n), .GATE(second)")
    assert early != source
    (tmp_path / "eupcram_ctrl.sv").write_text(early)
    design = ["rtl/eupcram_model.sv", str(tmp_path / "eupcram_ctrl.sv")]
    figures = sequencer.run(str(tmp_path), [os.path.join(CASES, "sequencer_short.ops")], design)
    # recycle is high in the write half and low in its own, two samples each, at both delays
    assert figures["failures"] == 8
    assert figures["reset_unknowns"] == 0


@pytest.mark.parametrize("case", ["sequencer_garbled_word.ops", "sequencer_garbled_address.ops",
                                  "sequencer_garbled_data.ops", "sequencer_unknown_read.ops",
                                  "sequencer_past_edge.ops", "missing.ops"])
def test_bad_case_file_fails(tmp_path, case):
    with pytest.raises(sequencer.SimulationError):
        sequencer.run(str(tmp_path), [os.path.join(CASES, case)])


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(sequencer.SimulationError):
        sequencer.run(str(tmp_path), [os.path.join(CASES, "sequencer_short.ops")],
                      ["rtl/eupcram_model.sv", "rtl/no_such_ctrl.sv"])
