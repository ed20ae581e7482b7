#!/usr/bin/env python3
"""Writes a Yosys gate-level netlist on sky130_fd_sc_hd as one SPICE subcircuit."""

import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vddl"}
KEYWORDS = {
    "always", "initial", "reg", "logic", "parameter", "localparam", "defparam", "function",
    "task", "generate", "genvar", "specify", "supply0", "supply1", "tri", "wand", "wor",
}
DEVICE_PREFIX = "sky130_fd_pr__"

# fixed pin order of the macro's interface, buses most significant bit first
PORT_ORDER = {
    "eupcram_ctrl": (
        ["clk", "rst_n", "req", "we", "mode"]
        + [f"addr_{bit}" for bit in range(5, -1, -1)]
        + [f"din_{bit}" for bit in range(3, -1, -1)]
        + ["ready"]
        + [f"a_{bit}" for bit in range(5, -1, -1)]
        + [f"d_{bit}" for bit in range(3, -1, -1)]
        + ["pre_n", "col_en", "wl_en", "wen", "share", "recycle", "clear", "rd", "vddl", "vss"]
    ),
}

TOKEN = re.compile(
    r"\\(?P<escaped>\S+)"
    r"|(?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<number>\d+)"
    r"|(?P<symbol>[()\[\]{},;:.=])"
)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        tokens.append(("name" if kind == "escaped" else kind, value))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index + offset]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("netlist ends too early")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def at(self, value):
        return self.peek()[1] == value


def constant_bit(text):
    width, body = text.split("'")
    base, digits = body[0].lower(), body[1:].replace("_", "")
    if width and int(width) != 1:
        raise NetlistError(f"constant {text} on a one-bit pin")
    if re.fullmatch(r"[xXzZ]+", digits):
        raise NetlistError(f"undefined constant {text}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    if value not in (0, 1):
        raise NetlistError(f"constant {text} is wider than one bit")
    return str(value)


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.aliases = []

    def declare(self, names, bounds, direction=None):
        for name in names:
            if name in self.ranges and self.ranges[name] != bounds:
                raise NetlistError(f"{name} is declared with two widths")
            self.ranges[name] = bounds
            if direction:
                self.directions[name] = direction

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"net {name} is not declared")
        bounds = self.ranges[name]
        if bounds is None:
            return [name]
        high, low = bounds
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]


def parse_range(parser):
    if not parser.at("["):
        return None
    parser.take(value="[")
    high = int(parser.take("number"))
    parser.take(value=":")
    low = int(parser.take("number"))
    parser.take(value="]")
    return (high, low)


def parse_names(parser):
    names = [parser.take("name")]
    while parser.at(","):
        parser.take(value=",")
        names.append(parser.take("name"))
    parser.take(value=";")
    return names


def parse_bit(parser, module):
    """One net bit or a constant."""
    kind, value = parser.peek()
    if kind == "constant":
        parser.take()
        return ("constant", constant_bit(value))
    if kind == "name":
        name = parser.take()
        if parser.at("["):
            parser.take(value="[")
            index = int(parser.take("number"))
            if parser.at(":"):
                raise NetlistError(f"part select of {name} on a one-bit pin")
            parser.take(value="]")
            bit = f"{name}[{index}]"
            if bit not in module.bits(name):
                raise NetlistError(f"{bit} is outside the declared range")
            return ("net", bit)
        bits = module.bits(name)
        if len(bits) != 1:
            raise NetlistError(f"bus {name} on a one-bit pin")
        return ("net", bits[0])
    if value == "{":
        raise NetlistError("concatenation is not supported")
    raise NetlistError(f"unexpected {value!r} in a connection")


def parse_instance(parser, module):
    cell = parser.take("name")
    instance = parser.take("name")
    parser.take(value="(")
    connections = {}
    while not parser.at(")"):
        if not parser.at("."):
            raise NetlistError(f"{instance}: only named connections are supported")
        parser.take(value=".")
        pin = parser.take("name")
        parser.take(value="(")
        if parser.at(")"):
            raise NetlistError(f"{instance}: pin {pin} is left unconnected")
        bit = parse_bit(parser, module)
        parser.take(value=")")
        if pin in connections:
            raise NetlistError(f"{instance}: pin {pin} connected twice")
        connections[pin] = bit
        if parser.at(","):
            parser.take(value=",")
    parser.take(value=")")
    parser.take(value=";")
    module.instances.append((cell, instance, connections))


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] is not None:
        parser.take(value="module")
        name = parser.take("name")
        ports = []
        parser.take(value="(")
        while not parser.at(")"):
            ports.append(parser.take("name"))
            if parser.at(","):
                parser.take(value=",")
        parser.take(value=")")
        parser.take(value=";")
        module = Module(name, ports)
        while not parser.at("endmodule"):
            kind, word = parser.peek()
            if word in ("input", "output", "inout"):
                parser.take()
                bounds = parse_range(parser)
                module.declare(parse_names(parser), bounds, word)
            elif word == "wire":
                parser.take()
                bounds = parse_range(parser)
                module.declare(parse_names(parser), bounds)
            elif word == "assign":
                parser.take()
                left = parse_bit(parser, module)
                parser.take(value="=")
                right = parse_bit(parser, module)
                parser.take(value=";")
                if left[0] != "net":
                    raise NetlistError("assignment to a constant")
                module.aliases.append((left, right))
            elif kind == "name" and word not in KEYWORDS and parser.peek(1)[0] == "name":
                parse_instance(parser, module)
            elif kind is None:
                raise NetlistError(f"module {name} has no endmodule")
            else:
                raise NetlistError(f"unsupported construct at {word!r}")
        parser.take(value="endmodule")
        for port in ports:
            if port not in module.directions:
                raise NetlistError(f"port {port} has no direction")
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


def read_kit(text):
    """Subcircuits of the kit file: name to (pins, joined lines, lines as written)."""
    cells = {}
    current = None
    for raw in text.splitlines():
        words = raw.split()
        if current and raw.startswith("+"):
            current[2][-1] += " " + raw[1:]
            current[3].append(raw)
            if len(current[2]) == 1:
                current[1][:] = [word for word in current[2][0].split()[2:] if "=" not in word]
            continue
        if not words:
            if current:
                current[3].append(raw)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"kit subcircuit {current[0]} has no .ends")
            pins = [word for word in words[2:] if "=" not in word]
            current = (words[1], pins, [raw], [raw])
        elif current:
            current[2].append(raw)
            current[3].append(raw)
            if keyword == ".ends":
                name, pins, joined, written = current
                cells[name] = (pins, joined, written)
                current = None
    if current:
        raise NetlistError(f"kit subcircuit {current[0]} has no .ends")
    return cells


def referenced_cells(body):
    """Names of the subcircuits or models that the X lines of a body call."""
    names = []
    for line in body[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            names.append(plain[-1])
    return names


def kit_cells_in_use(kit, cells):
    """The given kit cells with every kit cell that they call."""
    needed = []
    pending = sorted(cells)
    while pending:
        cell = pending.pop(0)
        if cell in needed:
            continue
        needed.append(cell)
        for called in referenced_cells(kit[cell][1]):
            if called in kit:
                pending.append(called)
            elif not called.startswith(DEVICE_PREFIX):
                raise NetlistError(f"{cell} calls {called}, which is neither a kit cell nor a device")
    return needed


def spice_name(text):
    name = re.sub(r"\[(\d+)\]$", r"_\1", text)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name or "_"


def flat_port_bits(module):
    bits = []
    for port in module.ports:
        bits.extend(module.bits(port))
    return bits


def build(verilog_text, kit_text, verilog_path="netlist", kit_path="kit"):
    module = parse_verilog(verilog_text)
    kit = read_kit(kit_text)

    # net names, with assignments merged into one node
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    port_bits = flat_port_bits(module)
    port_names = {bit: spice_name(bit) for bit in port_bits}
    # ngspice folds case and reads 0 and gnd as ground
    reserved = {"vddl", "vss", "0", "gnd"}
    lowered = [name.lower() for name in port_names.values()]
    if len(set(lowered)) != len(lowered):
        raise NetlistError("two ports flatten to one name")
    if reserved & set(lowered):
        raise NetlistError(f"a port is named {sorted(reserved & set(lowered))[0]}")

    def node_key(bit):
        return ("constant", bit[1]) if bit[0] == "constant" else ("net", bit[1])

    for left, right in module.aliases:
        first, second = find(node_key(left)), find(node_key(right))
        if first == second:
            continue
        if first[0] == "net" and second[0] == "net":
            if first[1] in port_names and second[1] in port_names:
                raise NetlistError(f"ports {first[1]} and {second[1]} are joined")
        if "constant" in (first[0], second[0]) and (first[1] in port_names or second[1] in port_names):
            raise NetlistError("a port is tied to a constant")
        # keep a port or constant as the name of the merged node
        if second[0] == "constant" or second[1] in port_names:
            parent[first] = second
        else:
            parent[second] = first

    used_names = set(lowered) | reserved
    internal_names = {}

    def node(bit):
        root = find(node_key(bit))
        if root[0] == "constant":
            return CONSTANTS[root[1]]
        if root[1] in port_names:
            return port_names[root[1]]
        if root[1] not in internal_names:
            name = spice_name(root[1])
            while name.lower() in used_names:
                name += "_"
            used_names.add(name.lower())
            internal_names[root[1]] = name
        return internal_names[root[1]]

    # subcircuit pins
    flat_ports = [port_names[bit] for bit in port_bits] + ["vddl", "vss"]
    if module.name in PORT_ORDER:
        order = PORT_ORDER[module.name]
        missing = sorted(set(order) - set(flat_ports))
        extra = sorted(set(flat_ports) - set(order))
        if missing or extra:
            raise NetlistError(
                f"ports of {module.name} differ from its interface: "
                f"missing {missing}, unknown {extra}"
            )
        flat_ports = order

    # instances
    instance_lines = []
    instance_names = set()
    for cell, instance, connections in module.instances:
        if cell not in kit:
            raise NetlistError(f"{instance}: cell {cell} is not in {kit_path}")
        pins = kit[cell][0]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in pins:
            if pin in connections:
                nodes.append(node(connections[pin]))
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} cannot be mapped")
        name = "X" + spice_name(instance)
        while name.lower() in instance_names:
            name += "_"
        instance_names.add(name.lower())
        instance_lines.append(" ".join([name] + nodes + [cell]))

    needed = kit_cells_in_use(kit, {cell for cell, _, _ in module.instances})

    # kit cells follow the top level, so the file stands alone
    lines = [
        f"* {module.name}, generated by synth/spice_netlist.py from {verilog_path}",
        f"* kit cells copied unchanged from {kit_path}",
        "",
        f".subckt {module.name} " + " ".join(flat_ports),
    ]
    lines += instance_lines
    lines += [f".ends {module.name}", ""]
    for cell in sorted(needed):
        lines += kit[cell][2] + [""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 3:
        print("usage: spice_netlist.py NETLIST.v KIT.spice OUT.spice", file=sys.stderr)
        return 2
    verilog_path, kit_path, output_path = arguments
    try:
        with open(verilog_path) as handle:
            verilog_text = handle.read()
        with open(kit_path) as handle:
            kit_text = handle.read()
        text = build(verilog_text, kit_text, verilog_path, kit_path)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(output_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    temporary = output_path + ".partial"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, output_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
