import numpy as np
import pytest

import pattern
import schedule
import waves

VDD = 1.8


def synthetic_run(ops, wrong=(), silent=(), glitches=None):
    """A run in which every read returns its word, except the listed (read, bit)
    pairs, and reads listed in silent never fire sae."""
    slots = schedule.timeline(ops)
    t = np.arange(0, slots[-1].end + 10e-9, 50e-12)
    table = {"time": t, "xmem.sae": np.zeros_like(t)}
    for bit in range(4):
        table[f"capture{bit}"] = np.zeros_like(t)
    for line in range(64):
        table[f"xmem.wl{line}"] = np.zeros_like(t)
    expected = iter(schedule.expected_reads(ops))
    index = 0
    for slot in slots:
        if slot.op.kind == "idle":
            continue
        selected = (t > slot.edge + 0.5e-9) & (t < slot.edge + 2.5e-9)
        table[f"xmem.wl{slot.op.addr}"][selected] = VDD
        if slot.op.kind != "read":
            continue
        word = next(expected)
        if index not in silent:
            table["xmem.sae"][(t > slot.edge + 1e-9) & (t < slot.edge + 2e-9)] = VDD
        later = t > slot.edge + schedule.PERIOD + 0.3e-9
        for bit in range(4):
            level = bool((word >> bit) & 1) != ((index, bit) in wrong)
            table[f"capture{bit}"][later] = VDD * level
        index += 1
    for line, level in (glitches or {}).items():
        table[f"xmem.wl{line}"][len(t) // 2] = level
    return table


@pytest.fixture
def ops():
    return schedule.pattern("fast")


def test_clean_run_has_no_errors(ops):
    assert pattern.read_errors(synthetic_run(ops), ops, VDD) == (32, 32)


def test_one_wrong_bit_is_one_error(ops):
    assert pattern.read_errors(synthetic_run(ops, wrong={(3, 2)}), ops, VDD) == (32, 31)


def test_missing_read_costs_its_whole_word(ops):
    assert pattern.read_errors(synthetic_run(ops, silent={5}), ops, VDD) == (32, 28)


def test_pattern_toggles_every_address_bit_both_ways():
    addresses = schedule.PATTERN_ADDRESSES
    for bit in range(6):
        levels = [(a >> bit) & 1 for a in addresses]
        pairs = set(zip(levels, levels[1:]))
        assert (0, 1) in pairs and (1, 0) in pairs


def test_consecutive_reads_differ_in_some_bit():
    words = schedule.expected_reads(schedule.pattern("recycle"))
    assert all(a != b for a, b in zip(words, words[1:]))


def test_selected_word_lines_do_not_count(ops):
    assert pattern.unselected_max(synthetic_run(ops), ops) == 0.0


@pytest.mark.parametrize("glitches, highest", [({5: 0.2, 9: 0.4}, 0.4), ({5: 0.4, 9: 0.2}, 0.4)])
def test_highest_unselected_word_line_in_either_order(ops, glitches, highest):
    assert pattern.unselected_max(synthetic_run(ops, glitches=glitches), ops) == pytest.approx(highest)


def test_missing_word_line_fails(ops):
    table = synthetic_run(ops)
    del table["xmem.wl17"]
    with pytest.raises(waves.MeasureError):
        pattern.unselected_max(table, ops)


def test_missing_run_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.MeasureError):
        pattern.measure("pattern_fast")


def test_unknown_bench_fails():
    with pytest.raises(waves.MeasureError):
        pattern.measure("pattern_slow")
