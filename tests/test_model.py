import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import blocks  # noqa: E402
import figures  # noqa: E402
import run  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402

VDD = 1.8


def block_charges(line_ff, slope, share, returned, recycle_high, fast_high):
    recycle = line_ff * VDD * (blocks.refill(returned, slope) + blocks.refill(recycle_high, slope))
    fast = line_ff * VDD * (blocks.refill(0, slope) + blocks.refill(fast_high, slope))
    return recycle, fast


def test_parameters_known_answer():
    recycle, fast = block_charges(50.0, 0.3, 0.3, 0.3, 0.92, 0.9)
    found = blocks.parameters(0.3, 0.3, 0.92, 0.9, recycle, fast, VDD)
    assert found["line_ff"] == pytest.approx(50.0, rel=1e-6)
    assert found["line_slope"] == pytest.approx(0.3, rel=1e-6)
    assert found["flip_droop_fast"] == pytest.approx(0.1)
    assert found["flip_droop_recycle"] == pytest.approx(0.08)
    assert found["pump_ratio"] == pytest.approx(0.7 / 0.15)
    assert found["return_gain"] == pytest.approx(1.0)


def test_parameters_of_an_ideal_pump():
    # a = 5: s = 9/29, r = 10/29, and the capacitors keep r/2
    share, returned = 9 / 29, 10 / 29
    recycle, fast = block_charges(40.0, 0.0, share, returned, 1.0, 1.0)
    found = blocks.parameters(share, returned, 1.0, 1.0, recycle, fast, VDD)
    assert found["pump_ratio"] == pytest.approx(5.0)
    assert found["return_gain"] == pytest.approx(2 * 5 / (4 + 5))
    assert found["line_ff"] == pytest.approx(40.0)
    assert found["line_slope"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.3, 0.3, 0.92, 0.9, 110.0, 70.0),
    (0.1, 0.3, 0.92, 0.9, 70.0, 110.0),
    (0.3, 0.3, 1.2, 0.9, 70.0, 110.0),
])
def test_parameters_refuse_bad_levels(arguments):
    with pytest.raises(waves.MeasureError):
        blocks.parameters(*arguments, VDD)


def test_parameters_refuse_a_slope_out_of_range():
    # a recycling write this close to a fast one needs a negative slope
    recycle, fast = block_charges(50.0, 0.3, 0.3, 0.3, 0.92, 0.9)
    with pytest.raises(waves.MeasureError):
        blocks.parameters(0.3, 0.3, 0.92, 0.9, recycle * 1.2, fast, VDD)


def idle_table(current_na):
    # the idle meter reads negative while its columns draw from vpre
    time = np.linspace(0, 100e-9, 1001)
    return {"time": time, "i(vvpre_idle)": np.full_like(time, -blocks.IDLE_COLUMNS * current_na * 1e-9)}


def test_column_leak_known_answer():
    slots = [schedule.Slot(schedule.Op("recycle"), 10e-9), schedule.Slot(schedule.Op("fast"), 40e-9)]
    assert blocks.column_leak(idle_table(61.0), slots) == pytest.approx(61.0, rel=1e-6)


def test_column_leak_refuses_a_supply_that_delivers():
    slots = [schedule.Slot(schedule.Op("fast"), 40e-9)]
    with pytest.raises(waves.MeasureError):
        blocks.column_leak(idle_table(-500.0), slots)


def model_text(ops, charges, requests=None, refused=0):
    """Model output for the writes of ops with the given charge each."""
    lines = []
    written = [slot for slot in schedule.timeline(ops) if slot.op.is_write]
    for slot, charge_fc in zip(written, charges):
        time_ns = (slot.end - schedule.PERIOD / 2) * 1e9
        for bit in range(4):
            lines.append(f"eupcram_model: time_ns={time_ns:.3f} bit={bit} kind={slot.op.kind} "
                         f"charge_fc={charge_fc:.4f} ratio=0.5")
    count = requests if requests is not None else len(ops)
    lines.append(f"testbench: requests={count} refused={refused} writes={len(written)}")
    return "\n".join(lines) + "\n"


def traffic_charges(worst_index, worst):
    ops = schedule.slice_traffic()
    charges = []
    recycling = 0
    for op in ops:
        if not op.is_write:
            continue
        if op.kind == "fast":
            charges.append(100.0)
        else:
            charges.append(worst if recycling == worst_index else 68.0)
            recycling += 1
    return ops, charges


def test_model_ratio_known_answer():
    ops, charges = traffic_charges(3, 71.0)
    found = figures.model_figures(model_text(ops, charges), ops)
    assert found["ratio"] == pytest.approx(0.71)
    assert found["fast_fc"] == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [(0.75, 0.70), (0.70, 0.75)])
def test_model_ratio_worst_in_either_order(first, second):
    ops = schedule.slice_traffic()
    charges = []
    recycling = 0
    for op in ops:
        if op.kind == "fast":
            charges.append(100.0)
        elif op.kind == "recycle":
            charges.append({1: first * 100, 8: second * 100}.get(recycling, 60.0))
            recycling += 1
    assert figures.model_figures(model_text(ops, charges), ops)["ratio"] == pytest.approx(0.75)


def test_model_output_without_summary_fails():
    ops, charges = traffic_charges(0, 70.0)
    text = model_text(ops, charges).replace("testbench:", "bench ended:")
    with pytest.raises(waves.MeasureError):
        figures.model_figures(text, ops)


def test_garbled_model_line_fails():
    ops, charges = traffic_charges(0, 70.0)
    text = model_text(ops, charges).replace("charge_fc=68.0000", "charge_fc=six", 1)
    with pytest.raises(waves.MeasureError):
        figures.model_figures(text, ops)


def test_missing_write_fails():
    ops, charges = traffic_charges(0, 70.0)
    lines = model_text(ops, charges).splitlines()
    with pytest.raises(waves.MeasureError):
        figures.model_figures("\n".join(lines[4:]), ops)


def test_refused_request_fails():
    ops, charges = traffic_charges(0, 70.0)
    with pytest.raises(waves.MeasureError):
        figures.model_figures(model_text(ops, charges, refused=1), ops)


def test_assembled_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitslice a b\nX0 a b n sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                       ".subckt bitcell bl br\n.ends\n.subckt precharge bl br\n.ends\n")
    with open(os.path.join(ROOT, "benches", "slice.sp")) as handle:
        deck = run.assemble(handle.read(), "header.spice", str(netlist), ROOT, {"slice.inc": "/run/slice.inc"})
    lines = deck.splitlines()
    assert lines[0].startswith("eupcram bit slice")
    assert lines[1:3] == ['.include "header.spice"', f'.include "{netlist}"']
    assert not any("spice/bitslice.spice" in line for line in lines)
    assert any(line.endswith("spice/column.spice") for line in lines)
    assert '.include "/run/slice.inc"' in lines
    assert "v(xslice.xpump_out)" in deck and "xpump.out" not in deck
    assert "$ROOT" not in deck


def test_deck_without_title_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitslice a b\n.ends\n")
    with pytest.raises(waves.MeasureError):
        run.assemble(".include x.spice\n.end\n", "header.spice", str(netlist), ROOT, {})


def icarus(tmp_path, sources, defines=()):
    verilog = run.CELL_VERILOG
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines, "-o", str(tmp_path / "sim.vvp"),
               *sources, os.path.join(ROOT, "rtl", "eupcram_model.sv"), os.path.join(ROOT, "rtl", "eupcram_ctrl.sv"),
               os.path.join(verilog, "primitives.v"), os.path.join(verilog, "sky130_fd_sc_hd.v")]
    subprocess.run(command, check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "sim.vvp")], check=True, capture_output=True, text=True).stdout


def test_model_reads_back_its_writes(tmp_path):
    text = icarus(tmp_path, [os.path.join(CASES, "model_reads.sv")])
    assert re.search(r"reads=4 errors=0 writes=4", text)


def test_model_of_an_ideal_pump(tmp_path):
    # a = 5 with no droop and a linear line: the converged ratio is 1 - 2a / (4 + 5a) = 0.655
    a = 5.0
    parameters = {"pump_ratio": a, "return_gain": 2 * a / (4 + a), "line_ff": 40.0, "line_slope": 0.0,
                  "flip_droop_fast": 0.0, "flip_droop_recycle": 0.0, "column_leak_na": 0.0}
    found = run.model_run(str(tmp_path), parameters, schedule.slice_traffic(), VDD)
    assert found["ratio"] == pytest.approx(1 - 2 * a / (4 + 5 * a), abs=0.001)
    assert found["fast_fc"] == pytest.approx(40.0 * VDD)
