import numpy as np
import pytest

import current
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
