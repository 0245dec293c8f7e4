#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_leakage.py : library leakage of the routed control logic
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import sys
from collections import Counter

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                       "sky130_fd_sc_hd__ff_100C_1v95.lib")
NETLIST = ROOT / "flow" / "rms_ctrl_final.v"


class LeakageError(ValueError):
    pass


def cell_leakage_nw(text, names):
    """cell_leakage_power of each named cell, in the library's unit, which must be 1nW."""
    unit = re.search(r'leakage_power_unit\s*:\s*"([^"]+)"', text)
    if not unit or unit[1] != "1nW":
        raise LeakageError(f"leakage_power_unit is {unit[1] if unit else 'missing'}, expected 1nW")
    found = {}
    for name in names:
        cell = re.search(rf'cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{(.*?)\bcell_leakage_power\s*:\s*([^;]*);', text, re.S)
        if not cell:
            raise LeakageError(f"{name} has no cell_leakage_power in the library")
        try:
            found[name] = float(cell[2])
        except ValueError:
            raise LeakageError(f"{name}: cell_leakage_power '{cell[2].strip()}' is no number") from None
    return found


def total_leakage_ua(counts, leakage_nw, volts):
    if volts <= 0:
        raise LeakageError("the library voltage must be positive")
    missing = [name for name in counts if name not in leakage_nw]
    if missing:
        raise LeakageError(f"no leakage for {', '.join(missing)}")
    return sum(count * leakage_nw[name] for name, count in counts.items()) / volts / 1000


def netlist_cells(text):
    """Cell counts of a flat netlist on the kit's hd library.

    The flow writes the netlist without taps and fill, which hold no transistors."""
    counts = Counter(re.findall(r"(?m)^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text))
    if not counts:
        raise LeakageError("the netlist holds no kit cell")
    other = re.findall(r"(?m)^\s*(?!sky130_fd_sc_hd__)([A-Za-z_]\w*)\s+[\\A-Za-z_]\S*\s*\(", text)
    other = sorted(set(other) - {"module", "input", "output", "inout", "wire", "assign"})
    if other:
        raise LeakageError(f"the netlist holds cells that are not in the library: {other}")
    return dict(counts)


def main():
    text = LIBERTY.read_text()
    volts = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)[1])
    if not NETLIST.is_file():
        raise LeakageError(f"missing {NETLIST}: run make flow")
    counts = netlist_cells(NETLIST.read_text())
    leakage = cell_leakage_nw(text, counts)
    print(f"* {sum(counts.values())} cells of the routed netlist {NETLIST.relative_to(ROOT)}, leakage from {LIBERTY.name}")
    print(f"logic_leakage_ua = {total_leakage_ua(counts, leakage, volts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except LeakageError as error:
        print(f"logic_leakage: {error}", file=sys.stderr)
        sys.exit(1)
