#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_power.py : supply current of the routed logic at 32 MHz
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
NETLIST = ROOT / "flow" / "rms_ctrl_final.v"
PARASITICS = ROOT / "flow" / "rms_ctrl_final.spef"
CONSTRAINTS = ROOT / "flow" / "rms_ctrl.sdc"
BENCH = [ROOT / "tests" / "rtl" / "analog_standin.sv", ROOT / "flow" / "power_bench.sv"]

# DET at -4 dBm at tt in fine steps, the middle of code 102 that the top
# bench's forced conversion reads there
LEVEL = 212.0
CODE = 102

STA_SCRIPT = """
read_liberty {liberty}
read_verilog {netlist}
link_design rms_ctrl
set ::clock_tree_built 1
read_sdc {constraints}
read_spef {parasitics}
read_vcd -scope power_bench/dut {activity}
report_power -digits 6
report_activity_annotation
"""


class PowerError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def total_power_w(report):
    """(internal plus switching, leakage) in W from OpenSTA's report_power."""
    rows = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", report)
    if len(rows) != 1:
        raise PowerError(f"the power report has {len(rows)} Total rows, expected one")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise PowerError(f"the power report's Total row is garbled: {rows[0]}") from None
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise PowerError(f"the power report's Total row does not add up: {rows[0]}")
    return internal + switching, leakage


def unannotated_pins(report):
    """Pins that the activity file left without activity."""
    found = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", report)
    if len(found) != 1:
        raise PowerError("the activity annotation report gives no unannotated count")
    return int(found[0])


def nominal_volts(liberty_text):
    found = re.search(r"nom_voltage\s*:\s*([0-9.]+)\s*;", liberty_text)
    if not found or float(found[1]) <= 0:
        raise PowerError("the library has no positive nom_voltage")
    return float(found[1])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not on the PATH") from None
    if done.returncode:
        raise PowerError(f"{what} failed:\n{(done.stderr or done.stdout)[-1200:]}")
    return done.stdout


def activity(folder):
    """VCD of one whole conversion of the routed netlist at the kit cells' unit delay."""
    program = folder / "power_bench.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_bench", "-o", str(program),
         *map(str, MODELS + [NETLIST] + BENCH)], folder, "iverilog")
    output = run(["vvp", "-n", str(program), f"+level={LEVEL}", f"+code={CODE}"], folder, "the gate-level run")
    if f"window_code = {CODE}" not in output:
        raise PowerError(f"the gate-level run did not read code {CODE}:\n{output[-600:]}")
    return folder / "activity.vcd"


def main():
    for path in [LIBERTY, NETLIST, PARASITICS, CONSTRAINTS, *MODELS, *BENCH]:
        if not path.is_file():
            raise PowerError(f"missing {path}")
    volts = nominal_volts(LIBERTY.read_text())

    with tempfile.TemporaryDirectory(dir="/tmp") as name:
        folder = pathlib.Path(name)
        vcd = activity(folder)

        # OpenSTA takes no comment lines in SPEF, so the banner is left out
        parasitics = folder / "rms_ctrl.spef"
        parasitics.write_text("".join(line for line in PARASITICS.read_text().splitlines(True)
                                      if not line.startswith("//")))
        script = folder / "power.tcl"
        script.write_text(STA_SCRIPT.format(liberty=LIBERTY, netlist=NETLIST, constraints=CONSTRAINTS,
                                            parasitics=parasitics, activity=vcd))
        report = run(["sta", "-no_init", "-exit", str(script)], folder, "OpenSTA")

    if unannotated_pins(report):
        raise PowerError("the gate-level run left pins without activity")
    dynamic, leakage = total_power_w(report)
    print(f"* routed netlist {NETLIST.relative_to(ROOT)} with its extracted parasitics, {LIBERTY.name},")
    print(f"* activity of one whole conversion at 32 MHz with DET at code {CODE}")
    print(f"logic_dynamic_ua = {dynamic / volts * 1e6:.3f}")
    print(f"logic_leakage_tt_ua = {leakage / volts * 1e6:.4f}")
    print(f"logic_current_ua = {(dynamic + leakage) / volts * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        sys.exit(1)
