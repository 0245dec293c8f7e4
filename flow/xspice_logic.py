#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# xspice_logic.py : rms_ctrl RTL to XSPICE digital gates
# ---------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = "rtl/rms_ctrl.sv"
TOP = "rms_ctrl"
SUBCKT = "rms_ctrl_gates"
OUTPUT = "build/rtl/rms_ctrl_gates.sp"

# spice/rms_logic.sp wires the subcircuit by position
PORTS = ["clk", "tm", "obs", "force_in", "cmp", "pd_n", "rrst", "seg0", "seg1", "seg2", "seg3",
         "sdet", "spad", "code0", "code1", "code2", "code3", "code4", "code5", "code6", "valid"]

YOSYS_SCRIPT = [
    "read_slang {source}",
    "synth -top {top}",
    "dffunmap -ce-only",
    "abc -g AND,NAND,OR,NOR,XOR,XNOR",
    "opt_clean",
    "write_json {json}",
]

# ---------------------------------------------------------------------------
# Cell library
# ---------------------------------------------------------------------------
GATES = {
    "$_BUF_":  ("g_buf",   ["A"]),
    "$_NOT_":  ("g_inv",   ["A"]),
    "$_AND_":  ("g_and",   ["A", "B"]),
    "$_NAND_": ("g_nand",  ["A", "B"]),
    "$_OR_":   ("g_or",    ["A", "B"]),
    "$_NOR_":  ("g_nor",   ["A", "B"]),
    "$_XOR_":  ("g_xor",   ["A", "B"]),
    "$_XNOR_": ("g_xnor",  ["A", "B"]),
}

FLOP = re.compile(r"^\$_(?:DFF_(?P<clock>[PN])(?:(?P<level>[PN])(?P<value>[01]))?"
                  r"|DFFSR_(?P<sr_clock>[PN])(?P<set>[PN])(?P<reset>[PN]))_$")

# Delays sit near those of kit hd cells, because the XSPICE default of 1 ns
# per gate would stack up to several nanoseconds along the counter carry.
# d_dff adds rise_delay to clk_delay, so 100 ps clock-to-q is split 90 + 10.
MODELS = {
    "g_buf":  "d_buffer   (rise_delay=50p  fall_delay=50p)",
    "g_inv":  "d_inverter (rise_delay=50p  fall_delay=50p)",
    "g_and":  "d_and      (rise_delay=50p  fall_delay=50p)",
    "g_nand": "d_nand     (rise_delay=50p  fall_delay=50p)",
    "g_or":   "d_or       (rise_delay=50p  fall_delay=50p)",
    "g_nor":  "d_nor      (rise_delay=50p  fall_delay=50p)",
    "g_xor":  "d_xor      (rise_delay=50p  fall_delay=50p)",
    "g_xnor": "d_xnor     (rise_delay=50p  fall_delay=50p)",
    "g_dff":  "d_dff      (clk_delay=90p   set_delay=90p   reset_delay=90p  rise_delay=10p fall_delay=10p)",
    "g_tie1": "d_pullup",
    "g_tie0": "d_pulldown",
}
CONSTANTS = {"1": ("g_tie1", "logic1"), "0": ("g_tie0", "logic0")}


class ConversionError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------
def run_yosys(source, top):
    if not source.is_file():
        raise ConversionError(f"missing RTL source {source}")
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        netlist = pathlib.Path(folder, "netlist.json")
        script = "; ".join(step.format(source=source, top=top, json=netlist) for step in YOSYS_SCRIPT)
        try:
            done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                  env=os.environ | {"TMPDIR": "/tmp"})
        except FileNotFoundError:
            raise ConversionError("yosys is not on the PATH") from None
        if done.returncode or not netlist.is_file():
            log = (done.stderr.strip() or done.stdout.strip())[-1200:]
            raise ConversionError(f"yosys failed with exit status {done.returncode}:\n{log}")
        return load_json(netlist)


def load_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ConversionError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ConversionError(f"{path} is not valid JSON: {error}") from None


# ---------------------------------------------------------------------------
# Netlist conversion
# ---------------------------------------------------------------------------
def clean_name(name):
    return re.sub(r"[^a-z0-9_]+", "_", name.lower()).strip("_")


def port_bits(ports):
    """(port, bit name, direction, bit) for every port bit, LSB first."""
    found = []
    for port, entry in ports.items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = clean_name(port) + (str(index) if len(bits) > 1 else "")
            found.append((port, name, entry["direction"], bit))
    return found


def cell_pins(name, cell, pins):
    connections = cell.get("connections", {})
    found = {}
    for pin in pins:
        bits = connections.get(pin)
        if bits is None:
            raise ConversionError(f"cell {name} ({cell['type']}) has no pin {pin}")
        if len(bits) != 1:
            raise ConversionError(f"cell {name} pin {pin} is {len(bits)} bits wide")
        found[pin] = bits[0]
    extra = sorted(set(connections) - set(pins))
    if extra:
        raise ConversionError(f"cell {name} ({cell['type']}) has unexpected pins {extra}")
    return found


def classify(name, cell):
    """XSPICE model, input pins, output pin and pin roles of one Yosys cell.

    Roles map a Yosys pin to a d_dff pin (D, C, S, R) and its active level.
    """
    kind = cell.get("type")
    if kind in GATES:
        model, inputs = GATES[kind]
        return model, inputs, "Y", {pin: (pin, "P") for pin in inputs}
    match = FLOP.match(kind or "")
    if not match:
        raise ConversionError(f"cell {name} has type {kind}, which has no XSPICE model here")
    if match["sr_clock"]:
        roles = {"D": ("D", "P"), "C": ("C", match["sr_clock"]), "S": ("S", match["set"]),
                 "R": ("R", match["reset"])}
    else:
        roles = {"D": ("D", "P"), "C": ("C", match["clock"])}
        if match["value"]:
            # $_DFF_xx1_ loads 1 through its R pin
            roles["R"] = ("S" if match["value"] == "1" else "R", match["level"])
    return "g_dff", list(roles), "Q", roles


def convert(design, top=TOP, subckt=SUBCKT, source=SOURCE, filename=None):
    """Text of one XSPICE subcircuit equal to module top of a Yosys JSON netlist."""
    try:
        module = design["modules"][top]
        ports = module["ports"]
        cells = module.get("cells", {})
        netnames = module.get("netnames", {})
    except (KeyError, TypeError):
        raise ConversionError(f"the netlist holds no module {top}") from None

    names = {}
    taken = set()
    drivers = {}
    outputs = []
    for port, name, direction, bit in port_bits(ports):
        if direction == "input":
            if not isinstance(bit, int):
                raise ConversionError(f"input {port} is tied to {bit!r}")
            names[bit] = name
            drivers[bit] = f"input {port}"
        elif direction == "output":
            outputs.append((name, bit))
        else:
            raise ConversionError(f"port {port} is {direction}; only inputs and outputs are handled")
        taken.add(name)

    # Cells and their drivers
    instances = []
    loads = set()
    for name, cell in cells.items():
        model, inputs, output, levels = classify(name, cell)
        bits = cell_pins(name, cell, inputs + [output])
        out_bit = bits[output]
        if not isinstance(out_bit, int):
            raise ConversionError(f"cell {name} drives constant {out_bit!r}")
        if out_bit in drivers:
            raise ConversionError(f"net {out_bit} is driven by both {drivers[out_bit]} and cell {name}")
        drivers[out_bit] = f"cell {name}"
        loads.update(bits[pin] for pin in inputs)
        instances.append((model, {role: (bits[pin], level) for pin, (role, level) in levels.items()}, out_bit))

    # Output ports take the name of the net that drives them
    buffers = []
    for name, bit in outputs:
        if isinstance(bit, int) and bit in drivers and bit not in names:
            names[bit] = name
        else:
            loads.add(bit)
            buffers.append((bit, name))

    for bit in sorted(loads, key=str):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise ConversionError(f"a cell input or output port is tied to undefined value {bit!r}")
        elif bit not in drivers:
            raise ConversionError(f"net {bit} has loads but no driver")

    # Internal nets take their RTL name where it is free
    for net, entry in sorted(netnames.items()):
        if entry.get("hide_name"):
            continue
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            if bit in names or bit not in drivers:
                continue
            name = clean_name(net) + (f"_{index}" if len(bits) > 1 else "")
            if name and name not in taken and name != "null" and not name.startswith("n_"):
                names[bit] = name
                taken.add(name)

    def node(bit, level=None):
        if isinstance(bit, str):
            return CONSTANTS[bit][1]
        return ("~" if level == "N" else "") + names.setdefault(bit, f"n_{bit}")

    # Instances
    used = []
    body = []
    for bit in sorted(bit for bit in loads if isinstance(bit, str)):
        model, net = CONSTANTS[bit]
        body.append(f"a_{net} {net} {model}")
        used.append(model)
    for index, (model, pins, out_bit) in enumerate(instances, 1):
        nodes = {pin: node(*pins[pin]) for pin in pins}
        if model == "g_dff":
            row = [nodes["D"], nodes["C"], nodes.get("S", "null"), nodes.get("R", "null"), node(out_bit), "null"]
        elif len(nodes) == 1:
            row = [nodes["A"], node(out_bit)]
        else:
            row = [f"[{nodes['A']} {nodes['B']}]", node(out_bit)]
        body.append(f"a{index} {' '.join(row)} {model}")
        used.append(model)
    for index, (bit, name) in enumerate(buffers, 1):
        body.append(f"a_out{index} {node(bit)} {name} g_buf")
        used.append("g_buf")

    # Text
    filename = filename or f"{subckt}.sp"
    lines = ["* " + "-" * 75, f"* {filename} : generated by flow/xspice_logic.py from {source}",
             "* " + "-" * 75, ""]
    lines += wrap(f".subckt {subckt}", [name for _, name, _, _ in port_bits(ports)])
    lines += [""] + body + [""]
    width = max(map(len, used), default=0)
    lines += [f".model {model:<{width}} {card}" for model, card in MODELS.items() if model in used]
    lines += ["", f".ends {subckt}", ""]
    return "\n".join(lines)


def wrap(head, words, width=79):
    lines = [head]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write rms_ctrl as XSPICE digital gates.")
    parser.add_argument("-o", "--output", default=str(ROOT / OUTPUT), help="subcircuit file to write")
    parser.add_argument("--json", help="convert this Yosys JSON netlist instead of running Yosys")
    args = parser.parse_args(argv)

    design = load_json(args.json) if args.json else run_yosys(ROOT / SOURCE, TOP)
    text = convert(design, filename=pathlib.Path(args.output).name)
    ports = re.findall(r"^\.subckt \S+((?:.*\n\+)*.*)$", text, re.M)[0].replace("\n+", " ").split()
    if ports != PORTS:
        raise ConversionError(f"{TOP} ports are {ports}, but spice/rms_logic.sp expects {PORTS}")

    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".part")
    partial.write_text(text)
    partial.replace(output)
    print(f"{output}: {text.count(chr(10) + 'a')} XSPICE instances")


if __name__ == "__main__":
    try:
        main()
    except ConversionError as error:
        print(f"xspice_logic: {error}", file=sys.stderr)
        sys.exit(1)
