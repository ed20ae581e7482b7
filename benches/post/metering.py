"""The macro built from its blocks in the current bench, with a 0 V meter on every
supply pin and on each line that leaves the sequencer."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MACRO = os.path.join(ROOT, "spice", "eupcram.spice")
HARNESS = os.path.join(ROOT, "benches", "harness.inc")
METERED = os.path.join(ROOT, "benches", "harness_metered.inc")

SUPPLIES = ("vdd", "vpre", "vddl")
SEQUENCER = "xctrl"
LINES = ("pre_n", "wl_en", "share", "recycle", "col_en", "wen", "rd", "clear")
BLOCKS = ("sequencer", "lines", "timer", "slices", "precharge", "rowdec", "coldec", "cells")

# instances by the part of their name before the first underscore
KINDS = {
    "xctrl": "sequencer",
    "xreplica": "timer",
    "xtimer": "timer",
    "xslice": "slices",
    "xrowdec": "rowdec",
    "xcoldec": "coldec",
    "xcolumn": "cells",
}


class Element:
    def __init__(self, name, nodes, tail):
        self.name = name
        self.nodes = nodes
        self.tail = tail

    def __eq__(self, other):
        return (self.name, self.nodes, self.tail) == (other.name, other.nodes, other.tail)

    def __repr__(self):
        return " ".join([self.name, *self.nodes, *self.tail])


def statements(lines):
    """Logical lines, continuations joined, comments and blank lines dropped."""
    joined = []
    for line in lines:
        text = line.split(";")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise waves.MeasureError("continuation without a line")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def element(statement):
    words = statement.split()
    kind = words[0][0]
    if kind == "x":
        if len(words) < 3:
            raise waves.MeasureError(f"instance without pins: {statement}")
        return Element(words[0], words[1:-1], words[-1:])
    if kind in "crlv":
        if len(words) < 4:
            raise waves.MeasureError(f"element without a value: {statement}")
        return Element(words[0], words[1:3], words[3:])
    raise waves.MeasureError(f"unexpected element {words[0]}")


def read_subckt(path, name):
    """Ports and elements of one subcircuit of a netlist."""
    if not os.path.isfile(path):
        raise waves.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = statements(handle)
    ports, elements, inside = None, [], False
    for statement in lines:
        words = statement.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            return ports, elements
        elif inside:
            elements.append(element(statement))
    raise waves.MeasureError(f"{path}: no complete subcircuit {name}")


def block_of(instance, supply):
    """The block whose row takes a supply pin's current. Every vpre pin feeds a
    precharge, in the columns and in the slices' data lines."""
    if supply == "vpre":
        return "precharge"
    kind = instance.split("_")[0]
    if kind not in KINDS:
        raise waves.MeasureError(f"instance {instance} belongs to no block")
    return KINDS[kind]


def supply_net(instance, supply):
    return f"{supply}_{instance[1:]}"


def supply_meter(instance, supply):
    return f"vmeter_{instance[1:]}_{supply}"


def line_net(line):
    return f"{line}_ctrl"


def line_meter(line):
    return f"vline_{line}"


def instances(elements):
    return [item for item in elements if item.name.startswith("x")]


def plan(elements):
    """(meter, block) of every supply pin of the macro's instances, in netlist order."""
    meters = []
    for item in instances(elements):
        for supply in SUPPLIES:
            if supply in item.nodes:
                meters.append((supply_meter(item.name, supply), block_of(item.name, supply)))
    blocks = {block for _, block in meters}
    for block in BLOCKS:
        if block != "lines" and block not in blocks:
            raise waves.MeasureError(f"the macro has no instance of block {block}")
    return meters


def macro_plan():
    return plan(read_subckt(MACRO, "eupcram")[1])


def wrap(words, width=110):
    lines, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return lines


def metered_blocks(ports, elements, connections):
    """The macro's elements at the top level, its ports on the nets of the harness's
    instance and each supply pin and sequencer line through its own meter."""
    top = dict(zip(ports, connections))
    supply_ports = {supply: top[supply] for supply in SUPPLIES}
    text, saves = [], []
    for item in elements:
        nodes = [top.get(node, node) for node in item.nodes]
        meters = []
        if item.name.startswith("x"):
            for supply in SUPPLIES:
                if supply not in item.nodes:
                    continue
                net = supply_net(item.name, supply)
                nodes = [net if pin == supply else node for pin, node in zip(item.nodes, nodes)]
                meters.append(f"{supply_meter(item.name, supply)} {supply_ports[supply]} {net} 0")
            if item.name == SEQUENCER:
                for line in LINES:
                    if item.nodes.count(line) != 1:
                        raise waves.MeasureError(f"the sequencer has no single pin on {line}")
                    nodes = [line_net(line) if pin == line else node for pin, node in zip(item.nodes, nodes)]
                    meters.append(f"{line_meter(line)} {line_net(line)} {line} 0")
        text += meters
        text += wrap([item.name, *nodes, *item.tail])
        saves += [meter.split()[0] for meter in meters]
    text.append("")
    text += wrap([".save", *[f"i({name})" for name in saves]])
    return text


def harness_nets(lines):
    nets = set()
    for statement in statements(lines):
        if not statement.startswith("."):
            nets.update(element(statement).nodes)
    return nets


def metered_harness(macro_path=MACRO, harness_path=HARNESS):
    """The harness with its macro instance replaced by the macro's own blocks, metered."""
    ports, elements = read_subckt(macro_path, "eupcram")
    if not os.path.isfile(harness_path):
        raise waves.MeasureError(f"{harness_path}: no such file")
    with open(harness_path) as handle:
        lines = handle.read().splitlines()

    # group each line with its continuations
    groups = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])

    out, macro = [], None
    for group in groups:
        words = group[0].lower().split()
        if words[:1] == [".include"] and len(words) > 1 and words[1].endswith("/spice/eupcram.spice"):
            continue
        if words and words[0].startswith("x"):
            instance = element(statements(group)[0])
            if instance.tail == ["eupcram"]:
                if macro is not None:
                    raise waves.MeasureError(f"{harness_path}: more than one macro instance")
                if len(instance.nodes) != len(ports):
                    raise waves.MeasureError(f"{harness_path}: macro instance with {len(instance.nodes)} pins")
                macro = instance
                out.append(None)
                continue
        out += group
    if macro is None:
        raise waves.MeasureError(f"{harness_path}: no macro instance")

    # the macro's own nets and the meters' nets must be new at the top level
    bench_nets = harness_nets(line for line in lines) - set(macro.nodes)
    blocks = metered_blocks(ports, elements, macro.nodes)
    macro_nets = harness_nets(blocks) - set(macro.nodes)
    clash = bench_nets & macro_nets
    if clash:
        raise waves.MeasureError(f"{harness_path}: the bench uses the macro's net {sorted(clash)[0]}")

    index = out.index(None)
    out[index:index + 1] = ["* the macro's blocks, each supply pin and sequencer line metered", *blocks]
    header = "* generated from spice/eupcram.spice and benches/harness.inc by benches/post/metering.py, do not edit"
    return "\n".join([header, *out]) + "\n"


if __name__ == "__main__":
    def write():
        text = metered_harness()
        with open(sys.argv[1] if len(sys.argv) > 1 else METERED, "w") as handle:
            handle.write(text)
    waves.main(write)
