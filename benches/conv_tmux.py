#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# conv_tmux.py : test mux on resistance and off leakage
# ---------------------------------------------------------------------------
from conv_drive import logic
from conv_measure import worst
from measure import MeasureError, read_table
from spicerun import Conditions, bench_main, each, measures, run

# on resistance over the converter's input range, from a 1 uA test current
LEVELS = (0.05, 0.2, 0.4, 0.6, 0.75)
TEST_CURRENT = 1e-6

# off leakage: (DET, VIN, ATEST) with both gates open; each pair of ends far apart
OFF_CASES = ((0.05, 0.75, 0.0), (0.75, 0.05, "vdd"), (0.05, 0.05, "vdd"), (0.75, 0.75, 0.0))


def on_resistance(table):
    """Worst resistance from the driven end to VIN along a sweep with the test current drawn."""
    drop = table["drive"] - table["vin"]
    if drop.size < 2 or min(drop) <= 0:
        raise MeasureError("VIN does not sit below the driven end throughout the sweep")
    return worst(drop / TEST_CURRENT)


def on_deck(vdd, gate):
    """DET (gate "sdet") or ATEST (gate "spad") swept, VIN loaded by the test current."""
    source = "det" if gate == "sdet" else "atest"
    lines = [f"vsup vdd 0 {vdd}"]
    lines += logic("sdet", vdd, [], start=int(gate == "sdet"))
    lines += logic("spad", vdd, [], start=int(gate == "spad"))
    lines += [
        f"vdrive {source} 0 0.4",
        f"itest vin 0 {TEST_CURRENT:g}",
        "xdut det vin atest sdet spad vdd 0 tmux",
        "rdet det 0 1g" if source == "atest" else "ratest atest 0 1g",
        ".control",
        f"dc vdrive {LEVELS[0]} {LEVELS[-1]} 0.01",
        f"wrdata on.txt v({source}) v(vin)",
        ".endc",
    ]
    return "\n".join(lines)


def off_deck(vdd, case):
    det, vin, atest = (vdd if level == "vdd" else level for level in case)
    lines = [f"vsup vdd 0 {vdd}"]
    lines += logic("sdet", vdd, [])
    lines += logic("spad", vdd, [])
    lines += [
        f"vdet det 0 {det}",
        f"vvin vin 0 {vin}",
        f"vatest atest 0 {atest}",
        "xdut det vin atest sdet spad vdd 0 tmux",
        ".control",
        "op",
        "let leak_vin = abs(i(vvin))",
        "let leak_det = abs(i(vdet))",
        "print leak_vin leak_det",
        ".endc",
    ]
    return "\n".join(lines)


def main():
    conditions = Conditions()
    vdd = conditions.vdd
    jobs = [("on_det", on_deck(vdd, "sdet")), ("on_pad", on_deck(vdd, "spad"))]
    jobs += [(f"off{k}", off_deck(vdd, case)) for k, case in enumerate(OFF_CASES)]

    def simulate(job):
        name, body = job
        folder, text = run(conditions, name, body)
        if name.startswith("on"):
            return read_table(folder / "on.txt", ["drive", "vin"])
        return measures(text, ["leak_vin", "leak_det"])

    tables = dict(zip([name for name, _ in jobs], each(simulate, jobs)))
    ohms = [on_resistance(table) for name, table in tables.items() if name.startswith("on")]
    leaks = [worst(table.values()) for name, table in tables.items() if name.startswith("off")]
    for name, value in zip(("DET to VIN", "VIN to ATEST"), ohms):
        print(f"* {name}: worst R_on {value / 1e3:.3f} kohm")
    print(f"ron_kohm = {worst(ohms) / 1e3:.4f}")
    print(f"leak_na = {worst(leaks) * 1e9:.4f}")


if __name__ == "__main__":
    bench_main("conv_tmux", main)
