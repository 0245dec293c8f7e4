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
VERILOG_OUTPUT = "build/rtl/rms_ctrl_mapped.v"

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


def elaborate(design, top=TOP):
    """Port bits, tie cells, gates and flops of module top, with every net named.

    Gates and flops are (model, {role: node}, output node); a node written ~name
    is the net name taken at the opposite level."""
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

    ties = [CONSTANTS[bit] for bit in sorted(bit for bit in loads if isinstance(bit, str))]
    gates = [(model, {pin: node(*pins[pin]) for pin in pins}, node(out_bit)) for model, pins, out_bit in instances]
    return port_bits(ports), ties, gates, [(node(bit), name) for bit, name in buffers]


def convert(design, top=TOP, subckt=SUBCKT, source=SOURCE, filename=None):
    """Text of one XSPICE subcircuit equal to module top of a Yosys JSON netlist."""
    ports, ties, gates, buffers = elaborate(design, top)

    # Instances
    used = []
    body = []
    for model, net in ties:
        body.append(f"a_{net} {net} {model}")
        used.append(model)
    for index, (model, nodes, out) in enumerate(gates, 1):
        if model == "g_dff":
            row = [nodes["D"], nodes["C"], nodes.get("S", "null"), nodes.get("R", "null"), out, "null"]
        elif len(nodes) == 1:
            row = [nodes["A"], out]
        else:
            row = [f"[{nodes['A']} {nodes['B']}]", out]
        body.append(f"a{index} {' '.join(row)} {model}")
        used.append(model)
    for index, (net, name) in enumerate(buffers, 1):
        body.append(f"a_out{index} {net} {name} g_buf")
        used.append("g_buf")

    # Text
    filename = filename or f"{subckt}.sp"
    lines = ["* " + "-" * 75, f"* {filename} : generated by flow/xspice_logic.py from {source}",
             "* " + "-" * 75, ""]
    lines += wrap(f".subckt {subckt}", [name for _, name, _, _ in ports])
    lines += [""] + body + [""]
    width = max(map(len, used), default=0)
    lines += [f".model {model:<{width}} {card}" for model, card in MODELS.items() if model in used]
    lines += ["", f".ends {subckt}", ""]
    return "\n".join(lines)


# Verilog twin of the XSPICE models, so the Icarus benches run the very mapping that ngspice runs
VERILOG_GATES = {
    "g_buf": "{A}", "g_inv": "~{A}", "g_and": "{A} & {B}", "g_nand": "~({A} & {B})",
    "g_or": "{A} | {B}", "g_nor": "~({A} | {B})", "g_xor": "{A} ^ {B}", "g_xnor": "~({A} ^ {B})",
}
VERILOG_TIES = {"g_tie1": "1'b1", "g_tie0": "1'b0"}
VERILOG_FLOP = """module {subckt}_dff (input logic d, clk, set, reset, output logic q);
    always_ff @(posedge clk or posedge set or posedge reset)
        if (reset) q <= 1'b0;
        else if (set) q <= 1'b1;
        else q <= d;
endmodule
"""


def verilog_node(node):
    return f"~n_{node[1:]}" if node.startswith("~") else f"n_{node}"


def convert_verilog(design, top=TOP, subckt=SUBCKT, source=SOURCE):
    """Verilog of the same gates and flops as convert(), as module top with the RTL's ports."""
    ports, ties, gates, buffers = elaborate(design, top)
    buses = {}
    for port, name, direction, _ in ports:
        buses.setdefault(port, (direction, []))[1].append(name)

    lines = ["// " + "-" * 75, f"// {top}_mapped.v : generated by flow/xspice_logic.py from {source}",
             "// " + "-" * 75, "", "`timescale 1ns / 1ps", "", VERILOG_FLOP.format(subckt=subckt)]
    heads = []
    for port, (direction, names) in buses.items():
        width = f" [{len(names) - 1}:0]" if len(names) > 1 else ""
        heads.append(f"    {direction} logic{width} {port}")
    lines += [f"module {top} (", ",\n".join(heads), ");", ""]
    nets = sorted({verilog_node(node).lstrip("~") for _, nodes, out in gates for node in [*nodes.values(), out]}
                  | {f"n_{net}" for _, net in ties} | {f"n_{name}" for _, name, _, _ in ports}
                  | {verilog_node(net).lstrip("~") for net, _ in buffers})
    lines += [f"    logic {net};" for net in nets] + [""]
    for port, (direction, names) in buses.items():
        for index, name in enumerate(names):
            bit = f"{port}[{index}]" if len(names) > 1 else port
            lines.append(f"    assign n_{name} = {bit};" if direction == "input" else f"    assign {bit} = n_{name};")
    lines.append("")
    for model, net in ties:
        lines.append(f"    assign n_{net} = {VERILOG_TIES[model]};")
    for index, (model, nodes, out) in enumerate(gates, 1):
        pins = {pin: verilog_node(node) for pin, node in nodes.items()}
        if model == "g_dff":
            low = "1'b0"
            lines.append(f"    {subckt}_dff u{index} (.d({pins['D']}), .clk({pins['C']}), "
                         f".set({pins.get('S', low)}), .reset({pins.get('R', low)}), .q({verilog_node(out)}));")
        else:
            lines.append(f"    assign {verilog_node(out)} = {VERILOG_GATES[model].format(**pins)};")
    for net, name in buffers:
        lines.append(f"    assign n_{name} = {verilog_node(net)};")
    lines += ["", "endmodule", ""]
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
    parser.add_argument("--verilog", default=str(ROOT / VERILOG_OUTPUT),
                        help="Verilog of the same mapping, for the Icarus benches")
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

    mapped = pathlib.Path(args.verilog)
    mapped.parent.mkdir(parents=True, exist_ok=True)
    mapped.write_text(convert_verilog(design))
    print(f"{mapped}: the same mapping in Verilog")


if __name__ == "__main__":
    try:
        main()
    except ConversionError as error:
        print(f"xspice_logic: {error}", file=sys.stderr)
        sys.exit(1)
