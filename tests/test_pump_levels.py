import os

import numpy as np
import pump_levels
import pytest
from conftest import ROOT, run_post, write_dat


VDD = 1.8
STEP = 10e-12
EDGE = 0.1


def pulse(points, start, stop):
    points += [(start, 0), (start + EDGE, VDD), (stop, VDD), (stop + EDGE, 0)]


def case(recycled=((1, 0.30, 0.32), (0, 0.31, 0.33)), fast=((1, 90.0), (0, 80.0)),
         recycle_charge=(50.0, 45.0), warmup=0.2, nodes=(-0.05, 0.9), end=None):
    """Warm-up share at 10 ns, recycling writes every 20 ns from 20 ns, then fast writes every 10 ns.

    recycled: (d, share level, return level) per write; fast: (d, charge in fC) per write.
    """
    share, recycle, enable, data = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    lines = ([(0, VDD)], [(0, VDD)])
    current = [(0, 0)]
    pulse(share, 12.5, 15.0)
    lines[0].extend([(12.5, VDD), (13.0, warmup * VDD), (17.5, warmup * VDD), (18.0, VDD)])

    start = 20.0
    for (side, level, back), charge in zip(recycled, recycle_charge):
        data += [(start, data[-1][1]), (start + EDGE, side * VDD)]
        pulse(share, start + 2.5, start + 5.0)
        pulse(enable, start + 7.5, start + 10.0)
        pulse(recycle, start + 12.5, start + 15.0)
        lines[side].extend([(start + 2.5, VDD), (start + 3.0, level * VDD), (start + 7.5, level * VDD),
                            (start + 8.0, 0), (start + 12.5, 0), (start + 13.0, back * VDD),
                            (start + 17.5, back * VDD), (start + 18.0, VDD)])
        # vpre delivers the charge as a 1 ns block at the start of the precharge
        amplitude = -charge * 1e-15 / 1e-9
        current += [(start + 17.5, 0), (start + 17.5 + EDGE, amplitude), (start + 18.5, amplitude),
                    (start + 18.5 + EDGE, 0)]
        start += 20.0
    for side, charge in fast:
        data += [(start, data[-1][1]), (start + EDGE, side * VDD)]
        pulse(enable, start + 2.5, start + 5.0)
        lines[side].extend([(start + 2.5, VDD), (start + 3.0, 0), (start + 7.5, 0), (start + 8.0, VDD)])
        amplitude = -charge * 1e-15 / 1e-9
        current += [(start + 7.5, 0), (start + 7.5 + EDGE, amplitude), (start + 8.5, amplitude),
                    (start + 8.5 + EDGE, 0)]
        start += 10.0
    end = start + 3.0 if end is None else end

    t = np.arange(0, end * 1e-9 + STEP / 2, STEP)

    def wave(points):
        points = sorted(points, key=lambda point: point[0])
        return np.interp(t, [when * 1e-9 for when, _ in points], [value for _, value in points])

    low, high = nodes
    out = wave([(0, 0.3), (30, 0.3), (30.5, low), (31, 0.3)])
    cap1 = wave([(0, 0.3), (60, 0.3), (60.5, high), (61, 0.3)])
    return {
        "time": t,
        "v(share)": wave(share),
        "v(recycle)": wave(recycle),
        "v(wen)": wave(enable),
        "v(d)": wave(data),
        "v(bl0)": wave(lines[0]),
        "v(br0)": wave(lines[1]),
        "v(xslice.xpump.out)": out,
        "v(xslice.xpump.cap1)": cap1,
        "v(xslice.xpump.cap2)": np.full_like(t, 0.1),
        "v(vdd)": np.full_like(t, VDD),
        "i(vvpre)": wave(current),
    }


def write(folder, columns):
    write_dat(os.path.join(folder, "pump_levels.dat"), columns)


def run(folder):
    return run_post("pump_levels.py", folder)


def test_levels_and_ratio(tmp_path):
    write(tmp_path, case())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["warmup_share"] == pytest.approx(0.2, abs=1e-3)
    scale = pump_levels.PUMP_FF / (pump_levels.PUMP_FF + pump_levels.HOLD_FF)
    assert figures["a"] == pytest.approx(4 * scale, rel=1e-3)
    assert figures["share_1"] == pytest.approx(0.30, abs=1e-3)
    assert figures["return_1"] == pytest.approx(0.32, abs=1e-3)
    assert figures["share_2"] == pytest.approx(0.31, abs=1e-3)
    assert figures["return_2"] == pytest.approx(0.33, abs=1e-3)
    # last recycling write has d = 0, so the d = 0 fast write is the reference
    assert figures["charge_recycle_fc"] == pytest.approx(45.0, rel=0.01)
    assert figures["charge_fast_fc"] == pytest.approx(80.0, rel=0.01)
    assert figures["ratio"] == pytest.approx(45.0 / 80.0, rel=0.01)
    assert figures["node_min_v"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["node_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["node_margin_v"] == pytest.approx(0.15, abs=1e-3)
    # a 0.5 ns linear share edge settles to 1 % at 0.495 ns after the control's crossing
    assert figures["share_tau_ns"] == pytest.approx(0.45 / np.log(100), rel=0.05)


def test_reference_in_either_order(tmp_path):
    write(tmp_path, case(fast=((0, 80.0), (1, 90.0))))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["charge_fast_fc"] == pytest.approx(80.0, rel=0.01)


def test_node_extremes_in_either_order(tmp_path):
    write(tmp_path, case(nodes=(0.9, -0.05)))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["node_min_v"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["node_max_v"] == pytest.approx(0.9, abs=1e-3)


def test_model_matches_the_architecture():
    share, back, ratio = pump_levels.pump_model(5.0)
    assert share == pytest.approx(9 / 29)
    assert back == pytest.approx(10 / 29)
    assert pump_levels.pump_model(3.0)[2] == pytest.approx(0.684, abs=1e-3)


def test_no_matching_fast_write(tmp_path):
    write(tmp_path, case(fast=((1, 90.0),)))
    code, _ = run(tmp_path)
    assert code != 0


def test_reversed_supply_sign(tmp_path):
    columns = case()
    columns["i(vvpre)"] = -columns["i(vvpre)"]
    write(tmp_path, columns)
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_file(tmp_path):
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_file(tmp_path):
    with open(os.path.join(ROOT, "tests", "cases", "pump_garbled.dat")) as source:
        (tmp_path / "pump_levels.dat").write_text(source.read())
    code, _ = run(tmp_path)
    assert code != 0
