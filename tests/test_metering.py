import os

import pytest
from conftest import ROOT

import metering
import waves

MACRO = os.path.join(ROOT, "spice", "eupcram.spice")
HARNESS = os.path.join(ROOT, "benches", "harness.inc")
METERED = os.path.join(ROOT, "benches", "harness_metered.inc")


def top_level(path):
    with open(path) as handle:
        lines = metering.statements(handle)
    elements = [metering.element(line) for line in lines if not line.startswith(".")]
    saves = {word for line in lines if line.startswith(".save") for word in line.split()[1:]}
    return elements, saves


def test_committed_harness_matches_its_generator():
    with open(METERED) as handle:
        assert handle.read() == metering.metered_harness(), "benches/harness_metered.inc is stale, run make metered"


def test_metered_top_is_the_macro_with_meters_only():
    ports, macro = metering.read_subckt(MACRO, "eupcram")
    harness, _ = top_level(HARNESS)
    instance = next(item for item in harness if item.tail == ["eupcram"])
    outside = [item for item in harness if item is not instance]
    top = dict(zip(ports, instance.nodes))
    expected = {item.name: metering.Element(item.name, [top.get(node, node) for node in item.nodes], item.tail)
                for item in macro}

    # the bench around the macro is the harness's own
    metered, saves = top_level(METERED)
    assert [item for item in metered if item.name in {each.name for each in outside}] == outside
    blocks = [item for item in metered if item.name not in {each.name for each in outside}]

    # each meter joins a net of its own, used by one pin, to the net the macro has there
    meters = [item for item in blocks if item.name.startswith(("vmeter_", "vline_"))]
    assert all(item.tail == ["0"] for item in meters)
    uses = {}
    for item in blocks:
        for node in item.nodes:
            uses[node] = uses.get(node, 0) + 1
    merged = {}
    for meter in meters:
        plus, minus = meter.nodes
        if meter.name.startswith("vmeter_"):
            assert plus in [top[supply] for supply in metering.SUPPLIES], meter
            merged[minus] = plus
            assert uses[minus] == 2, meter
        else:
            assert minus in metering.LINES, meter
            merged[plus] = minus
            assert uses[plus] == 2, meter
    assert len(merged) == len(meters)

    # with the meters closed the blocks are the macro's, instance by instance
    others = {item.name: metering.Element(item.name, [merged.get(node, node) for node in item.nodes], item.tail)
              for item in blocks if item not in meters}
    assert others == expected

    # no supply pin nor sequencer line reaches its net but through a meter
    for item in blocks:
        if item in meters:
            continue
        for pin, node in zip(expected[item.name].nodes, item.nodes):
            if pin in [top[supply] for supply in metering.SUPPLIES]:
                assert node in merged, (item.name, pin)
            if item.name == metering.SEQUENCER and pin in metering.LINES:
                assert node in merged, (item.name, pin)

    # the post's plan names exactly these meters, and the bench saves them
    planned = {meter for meter, _ in metering.macro_plan()} | {metering.line_meter(line) for line in metering.LINES}
    assert {item.name for item in meters} == planned
    assert {f"i({name})" for name in planned} <= saves


def test_every_supply_pin_has_one_row():
    plan = metering.macro_plan()
    assert len(plan) == len({meter for meter, _ in plan})
    rows = dict(plan)
    assert rows["vmeter_column_2_1_vdd"] == "cells"
    assert rows["vmeter_column_2_1_vpre"] == "precharge"
    assert rows["vmeter_slice_3_vdd"] == "slices"
    assert rows["vmeter_slice_3_vpre"] == "precharge"
    assert rows["vmeter_ctrl_vddl"] == "sequencer"
    assert rows["vmeter_replica_vdd"] == rows["vmeter_timer_vdd"] == "timer"


def test_an_instance_of_no_block_fails():
    with pytest.raises(waves.MeasureError):
        metering.block_of("xspare_0", "vdd")
    assert metering.block_of("xspare_0", "vpre") == "precharge"


def test_a_harness_without_the_macro_fails():
    with pytest.raises(waves.MeasureError):
        metering.metered_harness(harness_path=MACRO)
    with pytest.raises(waves.MeasureError):
        metering.metered_harness(harness_path=os.path.join(ROOT, "benches", "no_such_harness.inc"))
