#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# idd_logic.py : test current with the routed logic's share
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


class IddError(ValueError):
    pass


def printed(text, name):
    """The one value that a run printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise IddError(f"{len(found)} values of {name} printed, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise IddError(f"{name} is not a number: {found[0]}") from None


def total_ma(analog_ma, logic_ua):
    if analog_ma <= 0 or logic_ua <= 0:
        raise IddError(f"currents must be positive: analog {analog_ma} mA, logic {logic_ua} uA")
    return analog_ma + logic_ua * 1e-3


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        raise IddError(f"{log}: the deck's output is missing")
    analog_ma = printed(log.read_text(), "analog_ma")

    # Liberty power of the routed logic over one whole conversion at 32 MHz
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_power.py")], capture_output=True, text=True)
    if done.returncode:
        raise IddError(f"flow/logic_power.py failed: {done.stderr.strip()[-500:]}")
    logic_ua = printed(done.stdout, "logic_current_ua")

    print("* logic from the routed netlist, its parasitics and tt Liberty (flow/logic_power.py)")
    print(f"logic_ma = {logic_ua * 1e-3:.5f}")
    print(f"i_ma = {total_ma(analog_ma, logic_ua):.5f}")


if __name__ == "__main__":
    try:
        main()
    except IddError as error:
        print(f"idd_logic: {error}", file=sys.stderr)
        sys.exit(1)
