import numpy as np
import pytest
from conftest import post_exit_on_case, run_post, write_dat

import current
import metering
import schedule
import waves


def constant_run(draws):
    t = np.linspace(0, 200e-9, 2001)
    return {"time": t, **{f"i({name})": np.full_like(t, -amps) for name, amps in draws.items()}}


def test_average_of_steady_draws():
    table = constant_run({"vvdd": 50e-6, "vvpre": 20e-6, "vvddl": 70e-6})
    supplies = current.averages(table, 30e-9, 190e-9)
    assert supplies["vvdd"] == pytest.approx(50)
    assert supplies["vvpre"] == pytest.approx(20)
    assert supplies["vvddl"] == pytest.approx(70)


def test_a_pulse_counts_by_its_charge():
    table = constant_run({"vvdd": 0, "vvpre": 0, "vvddl": 0})
    t = table["time"]
    table["i(vvpre)"][(t >= 50e-9) & (t < 60e-9)] = -100e-6
    supplies = current.averages(table, 40e-9, 140e-9)
    assert supplies["vvpre"] == pytest.approx(10, rel=0.02)


def test_missing_supply_fails():
    table = constant_run({"vvdd": 1e-6, "vvpre": 1e-6})
    with pytest.raises(waves.MeasureError):
        current.averages(table, 30e-9, 190e-9)


# block figures of the metered run

BLOCK_UA = {"sequencer": 76.0, "lines": 26.0, "timer": 44.0, "slices": 16.0, "precharge": 16.6, "rowdec": 10.0,
            "coldec": 8.4, "cells": 0.3}
LINE_METERS = [metering.line_meter(line) for line in metering.LINES]
PERIOD = 10e-9


def supply_of(meter):
    return "v" + meter.rsplit("_", 1)[1]


def metered_run(block_ua=BLOCK_UA, stop=200e-9):
    """Steady block draws shared evenly among each block's meters. Each line takes
    from the sequencer for the first half of every 10 ns and gives back half as
    much again in the second half, so its positive part is half its peak."""
    plan = metering.macro_plan()
    t = np.linspace(0, stop, 20001)
    counts = {block: sum(1 for _, each in plan if each == block) for block in BLOCK_UA}
    table = {"time": t, **{f"i({name})": np.zeros_like(t) for name in current.SUPPLIES}}
    for meter, block in plan:
        amps = block_ua[block] / counts[block] * 1e-6
        if block == "sequencer":
            amps += block_ua["lines"] * 1e-6
        table[f"i({meter})"] = np.full_like(t, amps)
        table[f"i({supply_of(meter)})"] -= amps
    peak = 2 * block_ua["lines"] / len(LINE_METERS) * 1e-6
    first_half = (t % PERIOD) < PERIOD / 2
    for line in LINE_METERS:
        table[f"i({line})"] = np.where(first_half, peak, -1.5 * peak)
    return table


def test_each_block_by_its_meters():
    table = metered_run()
    parts = current.blocks(table, 20e-9, 180e-9, metering.macro_plan())
    assert parts == pytest.approx(BLOCK_UA, rel=1e-3)
    current.check_sum(parts, current.averages(table, 20e-9, 180e-9))


def test_unequal_blocks_move_only_their_own_figures():
    shifted = dict(BLOCK_UA, rowdec=20.0, lines=13.0)
    parts = current.blocks(metered_run(shifted), 20e-9, 180e-9, metering.macro_plan())
    assert parts == pytest.approx(shifted, rel=1e-3)


def test_a_meter_the_wrong_way_round_fails_the_sum():
    table = metered_run()
    table["i(vmeter_rowdec_vdd)"] *= -1
    parts = current.blocks(table, 20e-9, 180e-9, metering.macro_plan())
    with pytest.raises(waves.MeasureError):
        current.check_sum(parts, current.averages(table, 20e-9, 180e-9))


def test_line_meters_the_wrong_way_round_give_the_returned_charge():
    table = metered_run()
    for line in LINE_METERS:
        table[f"i({line})"] *= -1
    parts = current.blocks(table, 20e-9, 180e-9, metering.macro_plan())
    assert parts["lines"] == pytest.approx(1.5 * BLOCK_UA["lines"], rel=1e-3)
    assert parts["sequencer"] == pytest.approx(BLOCK_UA["sequencer"] - 0.5 * BLOCK_UA["lines"], rel=1e-3)


def test_a_missing_block_fails():
    table = metered_run()
    del table["i(vmeter_rowdec_vdd)"]
    with pytest.raises(waves.MeasureError):
        current.blocks(table, 20e-9, 180e-9, metering.macro_plan())
    plan = [(meter, block) for meter, block in metering.macro_plan() if block != "coldec"]
    with pytest.raises(waves.MeasureError):
        current.blocks(metered_run(), 20e-9, 180e-9, plan)


def test_a_meter_of_no_block_fails():
    table = metered_run()
    table["i(vmeter_spare_vdd)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        current.blocks(table, 20e-9, 180e-9, metering.macro_plan())


def test_blocks_and_supplies_must_agree():
    table = metered_run()
    parts = current.blocks(table, 20e-9, 180e-9, metering.macro_plan())
    table["i(vvdd)"] -= 0.0005e-6
    current.check_sum(parts, current.averages(table, 20e-9, 180e-9))
    table["i(vvdd)"] -= 0.001e-6
    with pytest.raises(waves.MeasureError):
        current.check_sum(parts, current.averages(table, 20e-9, 180e-9))


def test_current_bench_prints_every_figure(tmp_path):
    slots = schedule.timeline(schedule.current())
    table = metered_run(stop=slots[-1].end + 10e-9)
    write_dat(tmp_path / "current.dat", table)
    code, figures = run_post("current.py", tmp_path, "current")
    assert code == 0
    assert figures["avg_ua"] == pytest.approx(sum(BLOCK_UA.values()), rel=1e-3)
    assert figures["vddl_ua"] == pytest.approx(BLOCK_UA["sequencer"] + BLOCK_UA["lines"], rel=1e-3)
    assert figures["vpre_ua"] == pytest.approx(BLOCK_UA["precharge"], rel=1e-3)
    for block, value in BLOCK_UA.items():
        assert figures[f"block_{block}_ua"] == pytest.approx(value, rel=1e-3)


def test_fast_write_bench_averages_over_its_own_traffic(tmp_path):
    slots = schedule.timeline(schedule.current_fast())
    table = metered_run(stop=slots[-1].end + 10e-9)
    t = table["time"]
    after = t >= slots[-1].end
    table["i(vvpre)"][after] -= 1e-3
    table["i(vmeter_column_0_0_vpre)"][after] += 1e-3
    write_dat(tmp_path / "current.dat", table)
    code, figures = run_post("current.py", tmp_path, "current_fast")
    assert code == 0
    assert figures["avg_ua"] == pytest.approx(sum(BLOCK_UA.values()), rel=1e-3)
    assert figures["vpre_ua"] == pytest.approx(BLOCK_UA["precharge"], rel=1e-3)


def test_run_without_meters_fails(tmp_path):
    slots = schedule.timeline(schedule.current())
    table = metered_run(stop=slots[-1].end + 10e-9)
    table = {name: values for name, values in table.items() if not name.startswith("i(v.") and "meter" not in name}
    write_dat(tmp_path / "current.dat", table)
    assert run_post("current.py", tmp_path, "current")[0] != 0


def test_garbled_or_missing_run_fails(tmp_path):
    assert run_post("current.py", tmp_path, "current")[0] != 0
    assert post_exit_on_case("current.py", "garbled.dat", "current.dat", tmp_path, "current") != 0
    assert post_exit_on_case("current.py", "garbled.dat", "current.dat", tmp_path, "standby") != 0
