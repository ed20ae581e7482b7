import numpy as np
import pytest

from conftest import logic_steps, post_exit_on_case, run_post, write_dat

import ctrl_refresh  # noqa: E402
import ctrl_smoke  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
EDGE = 0.05
RELEASE = 13.8
PERIODS = 40


def steps(t, changes, initial):
    """A logic level with 50 ps edges centred on each change time."""
    return logic_steps(t, changes, initial, VDD, EDGE)


def synthetic(refresh_edge, periods=PERIODS, idle_ua=20.0):
    """Ideal outputs of a run with the refresh clearing the pump from the given
    edge after reset release; clock edges every 2.5 ns from 5 ns."""
    t = np.arange(0.0, 5.0 + 5.0 * periods + 1.0, 0.01)
    halves, owners = ctrl_smoke.schedule(ctrl_refresh.operations(2, refresh_edge, periods))
    starts = [5.0 + 2.5 * index for index in range(len(halves) + 1)]
    clock = [(when, 1 - index % 2) for index, when in enumerate(starts)]
    table = {"time": t * 1e-9, "clk": steps(t, clock, 0), "vddl": np.full_like(t, VDD),
             "rst_n": steps(t, [(RELEASE, 1)], 0)}
    for name in ctrl_refresh.SAVED:
        changes = []
        level = initial = halves[0][0].expected(name)
        for index, segments in enumerate(halves):
            value = segments[0].expected(name)
            if value is None or value == level:
                continue
            # clear ends at reset release as well as at the edge after it
            changes.append((starts[index] + 0.3, value))
            level = value
        table[name] = steps(t, changes, initial or 0)
    table["i(vvddl)"] = np.full_like(t, -idle_ua * 1e-6)
    return table


@pytest.mark.parametrize("edge", [20, 21, 33])
def test_refresh_edge_is_counted_from_release(edge):
    figures = ctrl_refresh.measure_table(synthetic(edge))
    assert figures["refresh_periods"] == edge
    assert figures["refreshes"] == 1
    assert figures["errors"] == 0


def test_idle_current():
    figures = ctrl_refresh.measure_table(synthetic(20, idle_ua=12.5))
    assert figures["idle_vddl_ua"] == pytest.approx(12.5, rel=1e-3)


def test_second_refresh_is_counted_and_is_an_error():
    table = synthetic(20)
    t = table["time"] * 1e9
    # a second clearing period late in the run
    late = 5.0 + 5.0 * 35
    table["clear"] = np.where((t > late + 0.3) & (t < late + 5.3), VDD, table["clear"])
    figures = ctrl_refresh.measure_table(table)
    assert figures["refreshes"] == 2
    assert figures["errors"] > 0


def test_missing_share_of_the_refresh_counts():
    table = synthetic(20)
    t = table["time"] * 1e9
    # the share half of the refresh's warm-up, the low half after the refresh period
    share_half = 5.0 + 5.0 * (2 + 20) + 2.5
    table["share"] = np.where((t > share_half) & (t < share_half + 3.0), 0.0, table["share"])
    assert ctrl_refresh.measure_table(table)["errors"] == 3


def test_ready_high_while_the_refresh_is_due_counts():
    table = synthetic(20)
    t = table["time"] * 1e9
    # the period before the refresh, from edge 19 after release
    due = 5.0 + 5.0 * (2 + 19 - 1)
    table["ready"] = np.where((t > due) & (t < due + 5.2), VDD, table["ready"])
    assert ctrl_refresh.measure_table(table)["errors"] == 2


def test_no_refresh_fails():
    table = synthetic(20)
    t = table["time"] * 1e9
    table["clear"] = np.where(t > 20.0, 0.0, table["clear"])
    with pytest.raises(waves.MeasureError):
        ctrl_refresh.measure_table(table)


def test_missing_vector_fails():
    table = synthetic(20)
    del table["ready"]
    with pytest.raises(waves.MeasureError):
        ctrl_refresh.measure_table(table)


def saved(table):
    names = ("clk", "rst_n", "vddl") + ctrl_refresh.SAVED
    columns = {"time": table["time"]}
    columns.update({f"v({name})": table[name] for name in names})
    columns["vvddl#branch"] = table["i(vvddl)"]
    return columns


def test_script_prints_figures(tmp_path):
    write_dat(tmp_path / "ctrl_refresh.dat", saved(synthetic(21)))
    code, figures = run_post("ctrl_refresh.py", tmp_path)
    assert code == 0
    assert figures["refresh_periods"] == 21
    assert figures["errors"] == 0


def test_script_fails_without_file(tmp_path):
    code, _ = run_post("ctrl_refresh.py", tmp_path)
    assert code != 0


def test_script_fails_on_garbled_file(tmp_path):
    assert post_exit_on_case("ctrl_refresh.py", "ctrl_smoke_garbled.dat", "ctrl_refresh.dat", tmp_path) != 0
