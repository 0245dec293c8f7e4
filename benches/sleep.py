#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sleep.py : powered-down supply current with the logic's leakage
# ---------------------------------------------------------------------------
import subprocess
import sys

from rig import monitor
from spicerun import ROOT, Conditions, SimulationError, bench_main, each
from measure import window_mean

STOP = 300e-9
WINDOW = (150e-9, 300e-9)


def logic_leakage_ua():
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_leakage.py")], capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith("logic_leakage_ua = "):
            return float(line.split("=")[1])
    raise SimulationError(f"logic leakage: {done.stderr.strip() or 'no figure'}")


def idle_ua(conditions, name, dbm):
    """Supply current of the whole monitor with TM and the clock low, in microamperes."""
    table = monitor(conditions, name, dbm, STOP, tm_at=None, clocked=False)
    return -window_mean(table["time"], table["isup"], *WINDOW) * 1e6


def main():
    conditions = Conditions()
    analog = each(lambda case: idle_ua(conditions, *case), [("rf_off", None), ("rf_0dbm", 0)])
    logic = logic_leakage_ua()
    print(f"* analog {analog[0]:.4f} uA with RF off, {analog[1]:.4f} uA at 0 dBm (transient, extracted core)")
    print(f"* logic {logic:.4f} uA (library leakage, ff_100C_1v95)")
    print(f"analog_ua = {max(analog):.4f}")
    print(f"logic_ua = {logic:.4f}")
    print(f"i_ua = {max(analog) + logic:.4f}")


if __name__ == "__main__":
    bench_main("sleep", main)
