import numpy as np
import pytest

import charge
import schedule
import waves

VDD = 1.8
FAST_COLUMN = 40e-15
FAST_LINES = 10e-15


def synthetic_charge(ratios, gap_cut=0.0, setting=1.0):
    """Each write draws its precharge charge in its last half period: fast writes
    the reference, recycling write k that times ratios[k] (0.65 by default)."""
    ops = schedule.charge()
    slots = schedule.timeline(ops)
    t = np.arange(0, slots[-1].end + 2e-9, 20e-12)
    table = {"time": t}
    for name in ["vvpre_c0", "vvpre_c1", "vvpre_c2", "vvpre_c3", "vvpre_dl", "vvslice"]:
        table[f"i({name})"] = np.zeros_like(t)
    for name in ["pre_n", "share", "recycle", "wl0", "wl1", "wl2", "wl3", "xslice.dl", "xslice.dlb"]:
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
            table["wl%d" % slot.op.addr][(t >= slot.edge + 3 * half + gap_cut) & (t < slot.edge + 4 * half)] = VDD
            table["recycle"][(t >= slot.edge + 5 * half) & (t < slot.edge + 6 * half)] = VDD
            line = "xslice.dlb" if slot.op.data & 1 else "xslice.dl"
            table[line][(t >= slot.edge + half) & (t < slot.edge + 2 * half)] = 0.31 * VDD
            table[line][(t >= slot.edge + 2 * half) & (t < slot.edge + 6 * half)] = 0.33 * VDD
        precharge = (t >= slot.end - half) & (t < slot.end)
        width = np.count_nonzero(precharge) * 20e-12
        table["i(vvpre_c%d)" % (slot.op.addr % 4)][precharge] = -scale * FAST_COLUMN / width
        table["i(vvpre_dl)"][precharge] = -scale * FAST_LINES / width
        table["i(vvslice)"][precharge] = -5e-15 / width
    return table


def measure(table):
    return charge.measure_charge(table, schedule.charge(), VDD)


def test_steady_ratio_and_levels():
    figures = measure(synthetic_charge({}))
    assert figures["ratio"] == pytest.approx(0.65, rel=0.01)
    assert figures["steady_ratio"] == pytest.approx(0.65, rel=0.01)
    assert figures["fast_fc"] == pytest.approx(50, rel=0.01)
    assert figures["total_ratio"] == pytest.approx((0.65 * 50 + 5) / 55, rel=0.01)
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
    assert measure(synthetic_charge({}, setting=2.0))["fast_fc"] == pytest.approx(50, rel=0.01)


def test_write_after_the_idle_counts():
    figures = measure(synthetic_charge({10: 0.82}))
    assert figures["cold_ratio"] == pytest.approx(0.82, rel=0.01)
    assert figures["ratio"] == pytest.approx(0.82, rel=0.01)
    assert figures["steady_ratio"] == pytest.approx(0.65, rel=0.01)


@pytest.mark.parametrize("ratios", [{3: 0.74, 10: 0.70}, {3: 0.70, 10: 0.74}])
def test_worst_of_burst_and_idle_write_in_either_order(ratios):
    assert measure(synthetic_charge(ratios))["ratio"] == pytest.approx(0.74, rel=0.01)


def test_warm_up_charge_and_its_average_current():
    figures = measure(synthetic_charge({}))
    assert figures["refresh_fc"] == pytest.approx(40.0, rel=0.01)
    # four bits, once in 512 periods of 5 ns
    assert figures["refresh_na"] == pytest.approx(4 * 40e-15 / (512 * 5e-9) * 1e9, rel=0.01)


def test_no_warm_up_charge_fails():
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
