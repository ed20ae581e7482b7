#!/usr/bin/env python3
"""Writes the routed sequencer as one SPICE subcircuit of the kit's cells.

The instances come from OpenROAD's write_cdl, each net's wire capacitance from the
flow's SPEF, lumped to vss.
"""

import os
import re
import sys

SUPPLIES = {"VDD": "vddl", "VSS": "vss"}
DEVICE_PREFIX = "sky130_fd_pr__"

# pin order of the macro's interface, buses most significant bit first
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

# ngspice folds case and reads 0 and gnd as ground
RESERVED = {"vddl", "vss", "0", "gnd"}

CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}


class NetlistError(Exception):
    pass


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


def joined_lines(text):
    """SPICE or CDL lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


def has_devices(body):
    return any(line.split() for line in body[1:-1])


def plain_name(text):
    """A CDL or SPEF name with its escapes removed, as OpenROAD names the net."""
    return text.replace("\\", "")


def spice_name(text):
    name = re.sub(r"\[(\d+)\]$", r"_\1", plain_name(text))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name or "_"


def read_cdl(text):
    """Top subcircuit of a write_cdl netlist: name, ports and (instance, nodes, cell)."""
    top = None
    instances = []
    ended = False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if top:
                raise NetlistError("more than one subcircuit in the CDL netlist")
            top = (words[1], words[2:])
        elif keyword == ".ENDS":
            ended = True
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("X"):
            if not top or ended:
                raise NetlistError(f"instance {words[0]} outside the subcircuit")
            if len(words) < 3:
                raise NetlistError(f"instance {words[0]} has no pins")
            instances.append((words[0][1:], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"unexpected line {line[:40]!r}")
    if not top:
        raise NetlistError("no subcircuit in the CDL netlist")
    if not ended:
        raise NetlistError(f"subcircuit {top[0]} has no .ENDS")
    return top[0], top[1], instances


def read_spef(text):
    """Total capacitance of each net in farads and the net of each port named in a
    net's connections, both by plain name."""
    unit = None
    names = {}
    capacitances = {}
    port_nets = {}
    in_map = False
    net = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*P" and net is not None:
            if len(words) < 2:
                raise NetlistError(f"unreadable port line {line.strip()!r}")
            port = names.get(words[1], plain_name(words[1]))
            if port_nets.get(port, net) != net:
                raise NetlistError(f"port {port} is on nets {port_nets[port]} and {net}")
            port_nets[port] = net
            continue
        if words[0] == "*END":
            net = None
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAPACITANCE_UNITS:
                raise NetlistError(f"unknown capacitance unit {line.strip()!r}")
            unit = float(words[1]) * CAPACITANCE_UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and words[0].startswith("*") and words[0][1:].isdigit():
            names[words[0]] = plain_name(words[1])
        elif words[0] == "*D_NET":
            in_map = False
            if len(words) != 3:
                raise NetlistError(f"unreadable net line {line.strip()!r}")
            if unit is None:
                raise NetlistError("SPEF has no *C_UNIT before its nets")
            name = names.get(words[1], plain_name(words[1]))
            if words[1].startswith("*") and words[1] not in names:
                raise NetlistError(f"net {words[1]} is not in the name map")
            try:
                capacitances[name] = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"unreadable capacitance {words[2]!r} of {name}") from None
            net = name
        elif words[0].startswith("*") and not words[0][1:].isdigit():
            in_map = False
    if not capacitances:
        raise NetlistError("SPEF has no nets")
    return capacitances, port_nets


def build(cdl_text, spef_text, kit_text, source="routed netlist", kit_path="kit"):
    top, ports, instances = read_cdl(cdl_text)
    capacitances, port_nets = read_spef(spef_text)
    kit = read_kit(kit_text)

    # port and net names
    # The CDL lists the ports by their own names and connects the instances to nets,
    # which OpenROAD may rename (clear25 for the port clear), so each port takes the
    # net that the SPEF connects it to.
    names = {}
    renamed = set()
    for port in ports:
        port = plain_name(port)
        net = port_nets.get(port, port)
        if net in names:
            raise NetlistError(f"ports {port} and {names[net]} are both on net {net}")
        if net != port:
            renamed.add(port)
        names[net] = SUPPLIES.get(port, spice_name(port))
    port_names = list(names.values())
    lowered = [name.lower() for name in port_names]
    if len(set(lowered)) != len(lowered):
        raise NetlistError("two ports flatten to one name")
    signal_ports = [name for port, name in names.items() if port not in SUPPLIES]
    clash = RESERVED & {name.lower() for name in signal_ports}
    if clash:
        raise NetlistError(f"a port is named {sorted(clash)[0]}")
    used = set(lowered) | RESERVED

    def node(net):
        net = plain_name(net)
        if net in renamed and net not in names:
            raise NetlistError(f"an instance uses the port {net}, whose net is {port_nets[net]}")
        if net not in names:
            name = spice_name(net)
            while name.lower() in used:
                name += "_"
            used.add(name.lower())
            names[net] = name
        return names[net]

    flat_ports = port_names
    if top in PORT_ORDER:
        order = PORT_ORDER[top]
        missing = sorted(set(order) - set(flat_ports))
        extra = sorted(set(flat_ports) - set(order))
        if missing or extra:
            raise NetlistError(f"ports of {top} differ from its interface: missing {missing}, unknown {extra}")
        flat_ports = order

    # Tap and fill cells are left out, because the kit's subcircuits of them hold no device.
    instance_lines = []
    instance_names = set()
    used_cells = set()
    for instance, nets, cell in instances:
        if cell not in kit:
            raise NetlistError(f"{instance}: cell {cell} is not in {kit_path}")
        pins, body, _ = kit[cell]
        if len(nets) != len(pins):
            raise NetlistError(f"{instance}: {len(nets)} nodes for the {len(pins)} pins of {cell}")
        if not has_devices(body):
            continue
        nodes = []
        for pin, net in zip(pins, nets):
            if net.startswith("_unconnected_") and pin in ("VPWR", "VGND", "VPB", "VNB"):
                raise NetlistError(f"{instance}: supply pin {pin} is not connected")
            nodes.append(node(net))
        name = "X" + spice_name(instance)
        while name.lower() in instance_names:
            name += "_"
        instance_names.add(name.lower())
        used_cells.add(cell)
        instance_lines.append(" ".join([name] + nodes + [cell]))
    if not instance_lines:
        raise NetlistError(f"{top} has no instance with devices")

    # wire capacitance of every net that an instance or port uses
    capacitor_lines = []
    for net, name in sorted(names.items(), key=lambda item: item[1]):
        if name in ("vddl", "vss"):
            continue
        if net not in capacitances:
            if net.startswith("_unconnected_"):
                continue
            raise NetlistError(f"net {net} has no capacitance in the SPEF")
        capacitor_lines.append(f"Cwire_{name} {name} vss {capacitances[net]:.4e}")

    needed = kit_cells_in_use(kit, used_cells)

    lines = [
        f"* {top}, generated by flow/routed_netlist.py from {source}",
        f"* kit cells copied unchanged from {kit_path}",
        "",
        f".subckt {top} " + " ".join(flat_ports),
    ]
    lines += instance_lines
    lines += capacitor_lines
    lines += [f".ends {top}", ""]
    for cell in sorted(needed):
        lines += kit[cell][2] + [""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 4:
        print("usage: routed_netlist.py NETLIST.cdl NETLIST.spef KIT.spice OUT.spice", file=sys.stderr)
        return 2
    cdl_path, spef_path, kit_path, output_path = arguments
    try:
        texts = []
        for path in (cdl_path, spef_path, kit_path):
            with open(path) as handle:
                texts.append(handle.read())
        text = build(*texts, source=f"{cdl_path} and {spef_path}", kit_path=kit_path)
    except (OSError, NetlistError) as error:
        print(f"routed_netlist: {error}", file=sys.stderr)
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
