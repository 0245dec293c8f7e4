#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_leakage.py : library leakage of the synthesised control logic
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBERTY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                       "sky130_fd_sc_hd__ff_100C_1v95.lib")
SOURCES = [ROOT / "rtl" / "rms_ctrl.sv"]
TOP = "rms_ctrl"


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


def synthesised_cells(liberty):
    """Cell counts of the logic mapped on the library, from Yosys."""
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        report = pathlib.Path(folder, "stat.json")
        script = "; ".join([
            "read_slang " + " ".join(map(str, SOURCES)), f"synth -top {TOP}",
            f"dfflibmap -liberty {liberty}", f"abc -liberty {liberty}", "opt_clean",
            f"tee -q -o {report} stat -json"])
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=os.environ | {"TMPDIR": "/tmp"})
        if done.returncode or not report.exists():
            raise LeakageError(f"yosys failed: {done.stderr[-800:] or done.stdout[-800:]}")
        data = json.loads(report.read_text())
    cells = data.get("modules", {}).get(f"\\{TOP}", {}).get("num_cells_by_type", {})
    counts = {name: int(count) for name, count in cells.items()}
    if not counts or any(not name.startswith("sky130_fd_sc_hd__") for name in counts):
        raise LeakageError(f"the synthesised logic holds unmapped cells: {sorted(counts)}")
    return counts


def main():
    text = LIBERTY.read_text()
    volts = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)[1])
    counts = synthesised_cells(LIBERTY)
    leakage = cell_leakage_nw(text, counts)
    print(f"* {sum(counts.values())} cells from {LIBERTY.name}")
    print(f"logic_leakage_ua = {total_leakage_ua(counts, leakage, volts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except LeakageError as error:
        print(f"logic_leakage: {error}", file=sys.stderr)
        sys.exit(1)
