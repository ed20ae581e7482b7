import os

import pytest

import schedule

STIMULUS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "stimulus")


def test_committed_stimulus_matches_its_generator():
    for name, text in schedule.stimulus_files().items():
        with open(os.path.join(STIMULUS, name)) as handle:
            assert handle.read() == text, f"{name} is stale, run make stimulus"


def test_operations_follow_each_other_by_their_periods():
    slots = schedule.timeline([schedule.Op("recycle", 1, 2), schedule.Op("fast", 3, 4), schedule.Op("read", 3)])
    assert [slot.edge for slot in slots] == pytest.approx([35e-9, 55e-9, 65e-9])
    assert slots[-1].end == pytest.approx(75e-9)


def test_inputs_change_only_while_the_clock_is_high():
    ops = schedule.pattern("recycle") + schedule.current() + schedule.current_fast()
    for name, points in schedule.input_waves(ops).items():
        for time, _ in points[1:]:
            phase = (time - schedule.FIRST_EDGE) % schedule.PERIOD
            assert 0 < phase < schedule.PERIOD / 2, (name, time)


def test_request_inputs_hold_the_operation():
    ops = [schedule.Op("fast", 0b101101, 0b0110), schedule.Op("read", 0b010010)]
    waves = schedule.input_waves(ops)

    def level(name, time):
        value = 0
        for when, point in waves[name]:
            if when <= time:
                value = point
        return value

    edge = schedule.FIRST_REQUEST
    assert [level(f"addr{b}", edge) for b in range(6)] == [1, 0, 1, 1, 0, 1]
    assert [level(f"din{b}", edge) for b in range(4)] == [0, 1, 1, 0]
    assert level("we", edge) == 1 and level("we", edge + 2 * schedule.PERIOD) == 0
    assert level("req", edge + 3 * schedule.PERIOD) == 0


def test_fast_current_traffic_starts_an_operation_every_20_ns():
    ops = schedule.current_fast()
    slots = [slot for slot in schedule.timeline(ops) if slot.op.kind != "idle"]
    assert [slot.op.kind for slot in slots] == ["fast", "read"] * 4
    assert [slot.edge for slot in slots] == pytest.approx([35e-9 + 20e-9 * index for index in range(8)])
    assert schedule.timeline(ops)[-1].end == pytest.approx(schedule.timeline(schedule.current())[-1].end)
    recycling = [(op.addr, op.data) for op in schedule.current() if op.kind == "recycle"]
    assert [(op.addr, op.data) for op in ops if op.kind == "fast"] == recycling
    assert schedule.expected_reads(ops) == [0x5, 0xA, 0x3, 0xC]


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        schedule.expected_reads([schedule.Op("read", 5)])


def test_clock_edges_sit_on_the_period():
    points = schedule.clock_wave(20e-9)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1]
    assert rises[:3] == pytest.approx([4.95e-9, 9.95e-9, 14.95e-9])


def test_all_words_runs_tell_every_pair_of_words_apart():
    for first in range(64):
        for second in range(first + 1, 64):
            assert any(data(first) != data(second) for data in schedule.ALL_WORDS_DATA.values()), (first, second)


def test_all_words_runs_store_both_levels_in_every_cell():
    for addr in range(64):
        for bit in range(4):
            stored = {(data(addr) >> bit) & 1 for data in schedule.ALL_WORDS_DATA.values()}
            assert stored == {0, 1}, (addr, bit)


def test_all_words_run_writes_then_reads_every_word():
    for name in schedule.ALL_WORDS_DATA:
        ops = schedule.BENCHES[name]()
        assert [op.addr for op in ops if op.kind == "fast"] == list(range(64))
        assert [op.addr for op in ops if op.kind == "read"] == list(range(64))
        assert schedule.expected_reads(ops) == [schedule.ALL_WORDS_DATA[name](addr) for addr in range(64)]
    low = schedule.BENCHES["all_words_low"]()
    assert schedule.expected_reads(low)[37] == 5
    assert schedule.expected_reads(schedule.BENCHES["all_words_high_n"]())[37] == 6


def test_every_macro_bench_ends_before_the_first_refresh():
    # the first refresh clears the pump more than REFRESH_PERIODS edges after reset release
    first_refresh = schedule.RESET_RELEASE + schedule.REFRESH_PERIODS * schedule.PERIOD
    for name, make in schedule.BENCHES.items():
        assert schedule.stop_time(make()) < first_refresh, name


def transients():
    return {name: text.splitlines()[-1].split() for name, text in schedule.stimulus_files().items()}


def test_pattern_runs_stop_after_their_last_capture():
    import pattern

    for name in schedule.PATTERN_RUNS:
        ops = schedule.BENCHES[name]()
        last = schedule.timeline(ops)[-1]
        stop = float(transients()[f"{name}.inc"][2].rstrip("n")) * 1e-9
        assert last.op.kind == "read"
        assert stop == pytest.approx(last.end)
        assert last.edge + schedule.PERIOD + pattern.CAPTURE_DELAY < stop


def test_only_the_pattern_runs_widen_the_step_bound():
    for name, tran in transients().items():
        assert tran[0] == ".tran" and tran[1] == "0.1n", name
        if name[:-len(".inc")] in schedule.PATTERN_RUNS:
            assert tran[3:] == ["0", "0.5n"], name
        else:
            assert len(tran) == 3, name
