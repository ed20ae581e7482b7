import numpy as np
import pump_idle
import pytest
from conftest import post_exit_on_case, run_post, write_dat

import waves

VDD = 1.8
EDGE = 0.1
IDLE = 1000.0


def levels(t, changes):
    """A level from 0 that takes each (time, value) with a 0.1 ns edge."""
    times, values = [t[0]], [0.0]
    for when, value in changes:
        times += [when, when + EDGE]
        values += [values[-1], value]
    times.append(t[-1])
    values.append(values[-1])
    return np.interp(t, times, values)


def case(charges=(60.0, 60.0, 60.0, 60.0, 60.0, 66.0), fast=(88.0, 90.0), cap1=(0.33, 0.30), idle=IDLE):
    """Warm-up share at 12.5 ns, recycling writes of 1 and 0 in turn every 20 ns
    from 20 ns, the sixth after an idle, then fast writes of 1 and 0 every 10 ns.
    Charges in fC, each drawn as a 1 ns block at the precharge after its write."""
    stop = 170.0 + idle
    t = np.arange(0.0, stop, 0.01)
    share, recycle, enable, data = [(12.5, VDD), (15.0, 0.0)], [], [], []
    blocks = []
    starts = [20.0 + 20.0 * index for index in range(5)] + [120.0 + idle]
    for number, (start, charge) in enumerate(zip(starts, charges)):
        data += [(start, VDD * ((number + 1) % 2))]
        share += [(start + 2.5, VDD), (start + 5.0, 0.0)]
        enable += [(start + 7.5, VDD), (start + 10.0, 0.0)]
        recycle += [(start + 12.5, VDD), (start + 15.0, 0.0)]
        blocks.append((start + 17.5, charge))
    for number, (start, charge) in enumerate(zip([140.0 + idle, 150.0 + idle], fast)):
        data += [(start, VDD * ((number + 1) % 2))]
        enable += [(start + 2.5, VDD), (start + 5.0, 0.0)]
        blocks.append((start + 7.5, charge))
    current = np.zeros_like(t)
    for start, charge in blocks:
        current[(t >= start) & (t < start + 1.0)] = -charge * 1e-15 / 1e-9
    cap = levels(t, [(20.0, cap1[0]), (120.0 + idle - EDGE, cap1[1])])
    return {
        "time": t * 1e-9,
        "v(share)": levels(t, share),
        "v(recycle)": levels(t, recycle),
        "v(wen)": levels(t, enable),
        "v(d)": levels(t, data),
        "v(xslice.xpump.cap1)": cap,
        "v(vdd)": np.full_like(t, VDD),
        "vvpre#branch": current,
    }


def measure(columns, drop=None):
    """The figures of a table named as waves.load names a wrdata file's columns."""
    table = {}
    for name, values in columns.items():
        table[name] = values
        if name.startswith("v("):
            table[name[2:-1]] = values
    table["i(vvpre)"] = columns["vvpre#branch"]
    if drop:
        del table[drop]
    return pump_idle.measure(table)


def test_known_ratios():
    figures = measure(case())
    # the idle write stores 0, like write 4, and its reference is the fast write of 0
    assert figures["steady_ratio"] == pytest.approx(60.0 / 90.0, rel=1e-3)
    assert figures["idle_ratio"] == pytest.approx(66.0 / 90.0, rel=1e-3)
    assert figures["idle_over_steady"] == pytest.approx(1.1, rel=1e-3)
    assert figures["idle_us"] == pytest.approx(IDLE / 1000.0, rel=1e-2)
    assert figures["cap1_kept"] == pytest.approx(0.30 / 0.33, rel=1e-2)


def test_steady_reference_is_the_write_of_the_same_data():
    figures = measure(case(charges=(60.0, 60.0, 60.0, 55.0, 70.0, 66.0)))
    assert figures["idle_over_steady"] == pytest.approx(66.0 / 55.0, rel=1e-3)


@pytest.mark.parametrize("charges, ratio", [((60.0,) * 5 + (54.0,), 0.9), ((54.0,) * 5 + (60.0,), 60.0 / 54.0)])
def test_cheaper_and_dearer_idle_writes(charges, ratio):
    assert measure(case(charges=charges))["idle_over_steady"] == pytest.approx(ratio, rel=1e-3)


def test_fast_reference_is_the_one_of_the_same_data():
    figures = measure(case(fast=(45.0, 90.0)))
    assert figures["idle_ratio"] == pytest.approx(66.0 / 90.0, rel=1e-3)


def test_missing_recycle_fails():
    columns = case()
    t = columns["time"] * 1e9
    columns["v(recycle)"][t > 100.0] = 0.0
    with pytest.raises(waves.MeasureError):
        measure(columns)


@pytest.mark.parametrize("name", ["i(vvpre)", "wen", "d"])
def test_missing_vector_fails(name):
    with pytest.raises(waves.MeasureError):
        measure(case(), drop=name)


def test_script_prints_figures(tmp_path):
    write_dat(tmp_path / "pump_idle.dat", case())
    code, figures = run_post("pump_idle.py", tmp_path)
    assert code == 0
    assert figures["idle_over_steady"] == pytest.approx(1.1, rel=1e-3)


def test_script_fails_without_file(tmp_path):
    code, _ = run_post("pump_idle.py", tmp_path)
    assert code != 0


def test_script_fails_on_garbled_file(tmp_path):
    assert post_exit_on_case("pump_idle.py", "pump_garbled.dat", "pump_idle.dat", tmp_path) != 0


def test_script_fails_without_a_column(tmp_path):
    columns = case()
    del columns["v(xslice.xpump.cap1)"]
    write_dat(tmp_path / "pump_idle.dat", columns)
    code, _ = run_post("pump_idle.py", tmp_path)
    assert code != 0
