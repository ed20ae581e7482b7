import os

import numpy as np
import pytest
from conftest import ROOT, run_post, write_dat

VDD = 1.8
STEP = 10e-12
END = 50e-9


def ramp(points, t):
    times = [when * 1e-9 for when, _ in points]
    values = [value for _, value in points]
    return np.interp(t, times, values)


def case(splits=(0.3, 0.4), fire=(0.35, 0.25), q_points=None, sae_reads=(0, 1), lag=(0.2, 0.3)):
    """Two reads at 20 and 40 ns: 1 then 0, with the given split at sae and sae delay after go."""
    t = np.arange(0, END + STEP / 2, STEP)
    go = [(0, 0)]
    sae = [(0, 0)]
    bl = [(0, VDD)]
    br = [(0, VDD)]
    for read, start in enumerate((20.0, 40.0)):
        go += [(start, 0), (start + 0.1, VDD), (start + 2.5, VDD), (start + 2.6, 0)]
        crossing = start + 0.05 + fire[read]
        if read in sae_reads:
            sae += [(crossing - 0.05, 0), (crossing + 0.05, VDD), (start + 2.5 + lag[read], VDD),
                    (start + 2.6 + lag[read], 0)]
        # the low line falls from go's crossing so that it has moved by the split at sae
        slope = splits[read] / fire[read]
        low = [(start + 0.05, VDD), (start + 0.05 + VDD / slope, 0), (start + 5, 0), (start + 5.5, VDD)]
        if read == 0:
            br += low
        else:
            bl += low
    if q_points is None:
        q_points = [(0, 0), (21.0, 0), (21.1, VDD), (41.0, VDD), (41.1, 0)]
    columns = {
        "time": t,
        "v(go)": ramp(go, t),
        "v(sae)": ramp(sae, t),
        "v(bl0)": ramp(bl, t),
        "v(br0)": ramp(br, t),
        "v(q)": ramp(q_points, t),
        "v(vdd)": np.full_like(t, VDD),
    }
    return columns


def write(folder, columns):
    write_dat(os.path.join(folder, "sense.dat"), columns)


def run(folder):
    return run_post("sense.py", folder)


def test_correct_reads(tmp_path):
    write(tmp_path, case())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["split_mv"] == pytest.approx(300, abs=5)
    assert figures["sae_ns"] == pytest.approx(0.35, abs=0.01)
    assert figures["q_ns"] == pytest.approx(0.75, abs=0.02)
    assert figures["sae_lag_ns"] == pytest.approx(0.2, abs=0.01)


def test_smallest_split_in_either_order(tmp_path):
    write(tmp_path, case(splits=(0.4, 0.3), fire=(0.25, 0.35), lag=(0.3, 0.2)))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(300, abs=5)
    assert figures["sae_ns"] == pytest.approx(0.35, abs=0.01)
    assert figures["sae_lag_ns"] == pytest.approx(0.2, abs=0.01)


def test_sense_enable_falling_before_the_read_ends(tmp_path):
    write(tmp_path, case(lag=(0.2, -0.5)))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["sae_lag_ns"] == pytest.approx(-0.5, abs=0.01)


def test_split_against_the_data(tmp_path):
    # read 2 expects 0 but the bl side stays high and br falls
    columns = case()
    columns["v(bl0)"], columns["v(br0)"] = columns["v(br0)"].copy(), columns["v(bl0)"].copy()
    write(tmp_path, columns)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["split_mv"] < -250


def test_wrong_and_unheld_data(tmp_path):
    # q never falls for read 2, and read 1 is lost before the next operation
    write(tmp_path, case(q_points=[(0, 0), (21.0, 0), (21.1, VDD), (26.0, VDD), (26.1, 0), (41.0, 0), (41.1, VDD)]))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["errors"] == 2


def test_missing_sense_enable(tmp_path):
    write(tmp_path, case(sae_reads=(0,)))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures["errors"] == 1


def test_missing_read_pulse(tmp_path):
    columns = case()
    t = columns["time"]
    columns["v(go)"][t > 30e-9] = 0
    write(tmp_path, columns)
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_file(tmp_path):
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_file(tmp_path):
    with open(os.path.join(ROOT, "tests", "cases", "sense_garbled.dat")) as source:
        (tmp_path / "sense.dat").write_text(source.read())
    code, _ = run(tmp_path)
    assert code != 0
