import os
import re

import numpy as np
import pytest

import charge
import schedule
import waves

VDD = 1.8
FAST_COLUMN = 40e-15
FAST_LINES = 10e-15
SHARE_LINE = 4e-15
RECYCLE_LINE = 2e-15
# a refresh once in 512 periods over recycling writes of four periods
REFRESH_SHARE = 4 / 512


def synthetic_charge(ratios, gap_cut=0.0, setting=1.0, ops=None):
    """Each write draws its precharge charge in its last half period: fast writes
    the reference, recycling write k that times ratios[k] (0.65 by default)."""
    ops = ops or schedule.charge()
    slots = schedule.timeline(ops)
    t = np.arange(0, slots[-1].end + 4e-9, 20e-12)
    table = {"time": t}
    for name in ["vvpre_c0", "vvpre_c1", "vvpre_c2", "vvpre_c3", "vvpre_dl", "vvslice",
                 "vmeter_share", "vmeter_recycle", "vmeter_clear"]:
        table[f"i({name})"] = np.zeros_like(t)
    for column in range(4):
        table[f"bl_{column}"] = np.full_like(t, VDD)
        table[f"br_{column}"] = np.full_like(t, VDD)
    for name in ["pre_n", "share", "recycle", "clear", "wl0", "wl1", "wl2", "wl3", "xslice.dl", "xslice.dlb"]:
        table[name] = np.zeros_like(t)
    table["xslice.dl"][:] = VDD
    table["xslice.dlb"][:] = VDD
    for name in charge.PUMP_NODES:
        table[name] = np.full_like(t, 0.55)
    table[charge.PUMP_NODES[1]][len(t) // 3] = -0.05
    half = schedule.PERIOD / 2
    # the warm-up after reset: 30 fC into column 0 and 10 fC into the data lines
    warm = (t >= 15e-9) & (t < 20e-9)
    width = np.count_nonzero(warm) * 20e-12
    table["i(vvpre_c0)"][warm] = -30e-15 / width
    table["i(vvpre_dl)"][warm] = -10e-15 / width
    # clear charged by 6 fC at power-up and discharged at reset release
    table["clear"][(t >= 1e-9) & (t < 9e-9)] = VDD
    table["i(vmeter_clear)"][(t >= 1e-9) & (t < 2e-9)] = 6e-15 / 1e-9
    table["i(vmeter_clear)"][(t >= 9e-9) & (t < 10e-9)] = -6e-15 / 1e-9
    index = 0
    for slot in slots:
        if slot.op.kind == "idle":
            continue
        busy = (t >= slot.edge + 0.1e-9) & (t < slot.end - half)
        table["pre_n"][busy] = VDD
        if not slot.op.is_write:
            continue
        scale = 1.0 if index else setting
        if slot.op.kind == "recycle":
            scale = ratios.get(index, 0.65)
            index += 1
            table["share"][(t >= slot.edge + half) & (t < slot.edge + 2 * half)] = VDD
            # 4 fC into the share line and 2 fC into the recycle line, each returned at its fall
            for name, line_charge, at in (("vmeter_share", SHARE_LINE, half), ("vmeter_recycle", RECYCLE_LINE, 5 * half)):
                rise = (t >= slot.edge + at) & (t < slot.edge + at + 0.2e-9)
                fall = (t >= slot.edge + at + half) & (t < slot.edge + at + half + 0.2e-9)
                table[f"i({name})"][rise] = line_charge / 0.2e-9
                table[f"i({name})"][fall] = -line_charge / 0.2e-9
            table["wl%d" % slot.op.addr][(t >= slot.edge + 3 * half + gap_cut) & (t < slot.edge + 4 * half)] = VDD
            table["recycle"][(t >= slot.edge + 5 * half) & (t < slot.edge + 6 * half)] = VDD
            line = "xslice.dlb" if slot.op.data & 1 else "xslice.dl"
            table[line][(t >= slot.edge + half) & (t < slot.edge + 2 * half)] = 0.31 * VDD
            table[line][(t >= slot.edge + 2 * half) & (t < slot.edge + 6 * half)] = 0.33 * VDD
        # the precharge current has died down well before pre_n rises
        precharge = (t >= slot.end - half) & (t < slot.end - 0.3e-9)
        width = np.count_nonzero(precharge) * 20e-12
        table["i(vvpre_c%d)" % (slot.op.addr % 4)][precharge] = -scale * FAST_COLUMN / width
        table["i(vvpre_dl)"][precharge] = -scale * FAST_LINES / width
        table["i(vvslice)"][precharge] = -5e-15 / width
    return table


def measure(table, ops=None):
    return charge.measure_charge(table, ops or schedule.charge(), VDD)


def test_steady_ratio_and_levels():
    figures = measure(synthetic_charge({}))
    assert figures["ratio"] == pytest.approx(0.65, rel=0.01)
    assert figures["steady_ratio"] == pytest.approx(0.65, rel=0.01)
    assert figures["fast_fc"] == pytest.approx(50, rel=0.01)
    overhead = (40 + 6) * REFRESH_SHARE
    assert figures["total_ratio"] == pytest.approx((0.65 * 50 + 5 + 4 + 2 + overhead) / 55, rel=0.01)
    assert figures["drive_share_fc"] == pytest.approx(4.0, rel=0.02)
    assert figures["drive_recycle_fc"] == pytest.approx(2.0, rel=0.02)
    assert figures["drive_slice_fc"] == pytest.approx(5.0, rel=0.02)
    assert figures["fast_drive_fc"] == pytest.approx(5.0, rel=0.02)
    assert figures["refresh_per_write_fc"] == pytest.approx(overhead, rel=0.02)
    assert figures["refresh_clear_fc"] == pytest.approx(6.0, rel=0.02)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["idle_column_fc"] == pytest.approx(0.0, abs=0.01)
    assert figures["column_leakage_na"] == pytest.approx(0.0, abs=0.01)
    assert figures["share_level"] == pytest.approx(0.31, abs=0.005)
    assert figures["return_level"] == pytest.approx(0.33, abs=0.005)
    assert figures["pump_min_v"] == pytest.approx(-0.05)
    assert figures["pump_max_v"] == pytest.approx(0.55)
    assert figures["unselected_fc"] == pytest.approx(0.0, abs=0.3)
    assert figures["gap_ns"] == pytest.approx(2.4, abs=0.05)


@pytest.mark.parametrize("ratios", [{1: 0.72, 6: 0.68}, {1: 0.68, 6: 0.72}])
def test_worst_write_in_either_order(ratios):
    assert measure(synthetic_charge(ratios))["ratio"] == pytest.approx(0.72, rel=0.01)


def test_setting_writes_are_not_the_reference():
    ops = schedule.setting_writes() + schedule.charge()
    assert measure(synthetic_charge({}, setting=2.0, ops=ops), ops)["fast_fc"] == pytest.approx(50, rel=0.01)


def test_every_write_flips_the_cell_that_the_deck_sets():
    deck = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "charge.sp")
    with open(deck) as handle:
        switches = re.findall(r"^sset_\d+ xcolumn_(\d)\.xcell(\d+)_(qb?) 0 ", handle.read(), re.MULTILINE)
    assert switches, "no cell-setting switch on an extracted storage node"
    # a cell whose q is pulled low holds 0, one whose qb is pulled low holds 1
    memory = {int(row) * 4 + int(column): int(node == "qb") for column, row, node in switches}
    assert len(memory) == len(switches)
    for op in schedule.charge():
        if op.is_write:
            assert memory[op.addr] != op.data & 1, f"write of {op.data:x} to {op.addr} flips nothing"
            memory[op.addr] = op.data & 1


def test_last_write_counts():
    figures = measure(synthetic_charge({9: 0.82}))
    assert figures["ratio"] == pytest.approx(0.82, rel=0.01)
    assert figures["steady_ratio"] == pytest.approx(0.65, rel=0.01)


@pytest.mark.parametrize("ratios", [{3: 0.74, 9: 0.70}, {3: 0.70, 9: 0.74}])
def test_worst_of_burst_and_late_write_in_either_order(ratios):
    assert measure(synthetic_charge(ratios))["ratio"] == pytest.approx(0.74, rel=0.01)


def test_line_off_its_level_at_a_window_end_fails():
    table = synthetic_charge({})
    t = table["time"]
    edge = schedule.timeline(schedule.charge())[6].edge
    table["br_2"][np.abs(t - edge) < 0.5e-9] = VDD - 0.02
    with pytest.raises(waves.MeasureError):
        measure(table)


def test_idle_column_charge_fails():
    table = synthetic_charge({})
    t = table["time"]
    slot = schedule.timeline(schedule.charge())[5]
    # column 3 is left alone by this write, yet draws 1 fC in its window
    assert slot.op.addr % 4 != 3
    table["i(vvpre_c3)"][(t >= slot.edge + 1e-9) & (t < slot.edge + 2e-9)] = -1e-15 / 1e-9
    with pytest.raises(waves.MeasureError):
        measure(table)


def test_steady_column_leakage_is_not_an_excess():
    table = synthetic_charge({})
    # 100 nA into every column all the time, as at the hot corner
    for column in range(4):
        table[f"i(vvpre_c{column})"] = table[f"i(vvpre_c{column})"] - 100e-9
    figures = measure(table)
    assert figures["column_leakage_na"] == pytest.approx(100.0, rel=0.01)
    assert figures["idle_column_fc"] == pytest.approx(0.0, abs=0.02)


def test_small_idle_column_charge_is_printed():
    table = synthetic_charge({})
    t = table["time"]
    slot = schedule.timeline(schedule.charge())[5]
    table["i(vvpre_c3)"][(t >= slot.edge + 1e-9) & (t < slot.edge + 2e-9)] = -0.3e-15 / 1e-9
    assert measure(table)["idle_column_fc"] == pytest.approx(0.3, rel=0.02)


def test_share_line_discharge_is_not_drive():
    table = synthetic_charge({})
    table["i(vmeter_share)"] = np.minimum(table["i(vmeter_share)"], 0.0)
    assert measure(table)["drive_share_fc"] == pytest.approx(0.0, abs=1e-6)


def test_ringing_on_a_quiet_line_is_not_drive():
    table = synthetic_charge({})
    # 10 uA of alternating current from sample to sample while the line is low
    ringing = 10e-6 * (-1.0) ** np.arange(table["time"].size)
    table["i(vmeter_recycle)"] = np.where(table["recycle"] > VDD / 2, table["i(vmeter_recycle)"],
                                          table["i(vmeter_recycle)"] + ringing)
    assert measure(table)["drive_recycle_fc"] == pytest.approx(2.0, abs=0.15)


def test_refresh_charge_and_its_average_current():
    figures = measure(synthetic_charge({}))
    assert figures["refresh_fc"] == pytest.approx(40.0, rel=0.01)
    # four bits, once in 512 periods of 5 ns
    assert figures["refresh_na"] == pytest.approx(4 * 40e-15 / (512 * 5e-9) * 1e9, rel=0.01)


def test_no_refresh_charge_fails():
    table = synthetic_charge({})
    t = table["time"]
    for name in ("i(vvpre_c0)", "i(vvpre_dl)"):
        table[name][t < schedule.FIRST_REQUEST] = 0.0
    with pytest.raises(waves.MeasureError):
        measure(table)


def test_a_late_phase_shrinks_the_gap():
    assert measure(synthetic_charge({}, gap_cut=-1.5e-9))["gap_ns"] == pytest.approx(1.0, abs=0.05)


def test_missing_supply_fails():
    table = synthetic_charge({})
    del table["i(vvpre_dl)"]
    with pytest.raises(waves.MeasureError):
        measure(table)


def late_sequencer(table, lag=1.1e-9):
    """The table with every signal lagging the clock edges by lag, as behind the
    routed sequencer's clock buffer at the slow corner, and each data line still
    20 mV short of vdd at the clock edge, which the precharge closes before pre_n
    rises."""
    t = table["time"]
    shift = int(round(lag / (t[1] - t[0])))
    late = {"time": t}
    for name, values in table.items():
        if name != "time":
            late[name] = np.concatenate([np.full(shift, values[0]), values[:-shift]])
    for slot in schedule.timeline(schedule.charge()):
        for line in ("xslice.dl", "xslice.dlb"):
            near = (t > slot.edge - 0.2e-9) & (t < slot.edge + 0.5e-9)
            late[line][near] = VDD - 0.02
    return late


def test_windows_follow_a_late_precharge():
    figures = measure(late_sequencer(synthetic_charge({1: 0.72})))
    assert figures["ratio"] == pytest.approx(0.72, rel=0.01)
    assert figures["steady_ratio"] == pytest.approx(0.65, rel=0.01)
    assert figures["fast_fc"] == pytest.approx(50, rel=0.01)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.01)


def test_no_precharge_at_a_window_edge_fails():
    table = synthetic_charge({})
    edge = schedule.timeline(schedule.charge())[4].edge
    table["pre_n"][np.abs(table["time"] - edge) < 0.2e-9] = VDD
    with pytest.raises(waves.MeasureError):
        measure(table)
