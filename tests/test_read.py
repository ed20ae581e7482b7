import numpy as np
import pytest

import read
import schedule
import waves

VDD = 1.8


def synthetic_read(delays, wordline=0.6e-9, sense=1.2e-9, split=0.15):
    """dout bits move a given time after each read's clock edge; delays maps
    (read index, bit) to seconds."""
    ops = schedule.read_access()
    slots = schedule.timeline(ops)
    t = np.arange(0, slots[-1].end + 5e-9, 10e-12)
    table = {"time": t, "clk": np.zeros_like(t), "xmem.wl42": np.zeros_like(t), "xmem.sae": np.zeros_like(t),
             "xmem.bl_0_2": np.full_like(t, VDD), "xmem.br_0_2": np.full_like(t, VDD)}
    for bit in range(4):
        table[f"dout{bit}"] = np.zeros_like(t)
    for slot in slots:
        table["clk"][(t >= slot.edge) & (t < slot.edge + 2.5e-9)] = VDD
    previous, index = 0, 0
    for slot, word in zip([s for s in slots if s.op.kind == "read"], schedule.expected_reads(ops)):
        table["xmem.wl42"][(t >= slot.edge + wordline) & (t < slot.edge + 2.5e-9)] = VDD
        table["xmem.sae"][(t >= slot.edge + sense) & (t < slot.edge + 3e-9)] = VDD
        table["xmem.br_0_2"][(t >= slot.edge + wordline)] = VDD - split
        for bit in range(4):
            if (previous >> bit) & 1 != (word >> bit) & 1:
                table[f"dout{bit}"][t >= slot.edge + delays[(index, bit)]] = VDD * ((word >> bit) & 1)
        previous, index = word, index + 1
    return table


def delays(slow=None):
    values = {(0, 0): 2.0e-9, (0, 2): 2.0e-9, (1, 0): 2.0e-9, (1, 1): 2.0e-9, (1, 2): 2.0e-9, (1, 3): 2.0e-9}
    values.update(slow or {})
    return values


def test_access_is_the_slowest_bit():
    figures = read.access(synthetic_read(delays({(1, 3): 2.6e-9})), schedule.read_access(), VDD)
    assert figures["access_ns"] == pytest.approx(2.6, abs=0.02)
    assert figures["wordline_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["sae_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["split_mv"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("slow", [{(0, 2): 2.7e-9, (1, 1): 2.3e-9}, {(0, 2): 2.3e-9, (1, 1): 2.7e-9}])
def test_worst_read_in_either_order(slow):
    figures = read.access(synthetic_read(delays(slow)), schedule.read_access(), VDD)
    assert figures["access_ns"] == pytest.approx(2.7, abs=0.02)


def test_dout_that_never_moves_fails():
    table = synthetic_read(delays())
    table["dout3"][:] = 0
    with pytest.raises(waves.MeasureError):
        read.access(table, schedule.read_access(), VDD)
