"""The model bench: the pump's block run on the extracted slice, the real-number
model over the slice traffic in Icarus, and the slice's own transistor run over
the same traffic."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "post"))
import blocks  # noqa: E402
import charge  # noqa: E402
import figures  # noqa: E402
import pattern  # noqa: E402
import schedule  # noqa: E402
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
CELL_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                         r"unable to open input file|^undefined parameter|too (few|many) parameters for subcircuit", re.I)
MODEL_NOTE = ("* ratio, ratio_error_pct and every model_ figure come from the real-number model, whose "
              "parameters come from the block run; transistor_ figures come from the transistor run of the slice")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise waves.MeasureError(f"{name} is not set")
    return value


def subckts(path):
    """Each subcircuit of a netlist file with the instance names inside it."""
    cells = {}
    inside = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                inside = cells.setdefault(words[1].lower(), set())
            elif key == ".ends":
                inside = None
            elif inside is not None and key.startswith("x"):
                inside.add(key)
    return cells


def flat_nodes(line, instances, cells):
    """xslice.xpump.out of a schematic is xslice.xpump_out once the slice is an
    extracted, flat subcircuit, so such names in a .save line are rewritten."""
    if not line.lower().startswith(".save"):
        return line

    def rewrite(match):
        top, child, rest = match[1], match[2], match[3]
        cell = instances.get(top.lower())
        if cell in cells and child.lower() not in cells[cell]:
            return f"{top}.{child}_{rest.replace('.', '_')}"
        return match[0]

    return re.sub(r"(?<=\()(x\w+)\.(x\w+)\.([\w.]+)(?=\))", rewrite, line, flags=re.I)


def assemble(text, header, netlist, root, stimuli):
    """A deck that runs on its own: its title, the header and the netlist, then its
    body with $ROOT filled in, each stimulus include pointed at the file given for
    its name, and every include dropped whose subcircuits the netlist holds."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise waves.MeasureError("the deck has no title line")
    given = subckts(netlist)
    joined = []
    for line in lines[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    instances = {}
    for line in joined:
        words = line.split()
        if words and words[0].lower().startswith("x") and "=" not in words[-1]:
            instances[words[0].lower()] = words[-1].lower()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        line = flat_nodes(line.replace("$ROOT", root), instances, given)
        include = re.match(r'(?i)\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if include:
            path = include[1]
            name = os.path.basename(path)
            if name in stimuli:
                line = f'.include "{stimuli[name]}"'
            elif not os.path.isfile(path):
                raise waves.MeasureError(f"the deck includes {path}, which does not exist")
            elif (inside := subckts(path)) and set(inside) <= set(given):
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def spice(deck, folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    done = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=folder, stdout=subprocess.DEVNULL,
                          stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        errors = [line.strip() for line in handle if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise waves.MeasureError(f"ngspice on {name} failed ({errors[0] if errors else f'exit {done.returncode}'}); see {log}")


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def block_run(folder, header, netlist, vdd):
    ops = blocks.pump_traffic()
    place = os.path.join(folder, "pump")
    os.makedirs(place, exist_ok=True)
    stimulus = write(os.path.join(place, "pump.inc"), blocks.stimulus(ops))
    with open(os.path.join(HERE, "pump.sp")) as handle:
        deck = assemble(handle.read(), header, netlist, ROOT, {"pump.inc": stimulus})
    spice(deck, place, "pump")
    return blocks.measure(waves.load(os.path.join(place, "pump.dat")), ops, vdd)


def traffic_file(ops):
    lines = [f"stop {schedule.stop_time(ops) * 1e9:.3f}"]
    for slot in schedule.timeline(ops):
        if slot.op.kind != "idle":
            lines.append(f"{slot.edge * 1e9:.3f} {int(slot.op.is_write)} {int(slot.op.kind == 'recycle')} "
                         f"{slot.op.addr} {slot.op.data}")
    return "\n".join(lines) + "\n"


def model_run(folder, parameters, ops, vdd):
    place = os.path.abspath(os.path.join(folder, "model"))
    os.makedirs(place, exist_ok=True)
    traffic = write(os.path.join(place, "traffic.txt"), traffic_file(ops))
    defines = {"VDD": vdd, "PUMP_RATIO": parameters["pump_ratio"], "RETURN_GAIN": parameters["return_gain"],
               "LINE_FF": parameters["line_ff"], "LINE_SLOPE": parameters["line_slope"], "FLIP_DROOP_FAST": parameters["flip_droop_fast"],
               "FLIP_DROOP_RECYCLE": parameters["flip_droop_recycle"], "COLUMN_LEAK_NA": parameters["column_leak_na"]}
    # the kit's cell models need FUNCTIONAL, and UNIT_DELAY gives their latches and flops 1 ns
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f'-DTRAFFIC="{traffic}"',
               *(f"-D{name}={value:.9g}" for name, value in defines.items()),
               "-o", os.path.join(place, "model.vvp"), os.path.join(HERE, "testbench.sv"),
               os.path.join(ROOT, "rtl", "eupcram_model.sv"), os.path.join(ROOT, "rtl", "eupcram_ctrl.sv"),
               os.path.join(CELL_VERILOG, "primitives.v"), os.path.join(CELL_VERILOG, "sky130_fd_sc_hd.v")]
    compiled = subprocess.run(command, cwd=place, capture_output=True, text=True)
    write(os.path.join(place, "iverilog.log"), compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise waves.MeasureError(f"iverilog failed; see {place}/iverilog.log")
    done = subprocess.run(["vvp", "-n", os.path.join(place, "model.vvp")], cwd=place, capture_output=True, text=True)
    write(os.path.join(place, "vvp.log"), done.stdout + done.stderr)
    if done.returncode != 0:
        raise waves.MeasureError(f"vvp failed; see {place}/vvp.log")
    return figures.model_figures(done.stdout, ops)


def slice_run(folder, header, netlist, ops, vdd):
    place = os.path.join(folder, "slice")
    os.makedirs(place, exist_ok=True)
    stimulus = write(os.path.join(place, "slice.inc"), schedule.slice_stimulus(ops, schedule.stop_time(ops)))
    with open(os.path.join(ROOT, "benches", "slice.sp")) as handle:
        deck = assemble(handle.read(), header, netlist, ROOT, {"slice.inc": stimulus})
    spice(deck, place, "slice")
    return charge.write_figures(waves.load(os.path.join(place, "slice.dat")), ops, vdd)


def measure():
    folder = os.path.abspath(waves.run_dir())
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = pattern.supply()
    ops = schedule.slice_traffic()

    parameters = block_run(folder, header, netlist, vdd)
    model = model_run(folder, parameters, ops, vdd)
    transistor = slice_run(folder, header, netlist, ops, vdd)

    print(MODEL_NOTE)
    waves.emit("ratio", model["ratio"])
    waves.emit("transistor_ratio", transistor["ratio"])
    waves.emit("ratio_error_pct", 100 * abs(model["ratio"] - transistor["ratio"]) / transistor["ratio"])
    for name in ("steady_ratio", "first_ratio", "fast_fc"):
        waves.emit(f"model_{name}", model[name])
        waves.emit(f"transistor_{name}", transistor[name])
    waves.emit("transistor_block_ratio", parameters.pop("block_ratio"))
    for name, value in parameters.items():
        waves.emit(f"model_{name}", value)


if __name__ == "__main__":
    waves.main(measure)
