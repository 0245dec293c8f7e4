#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rtl.py : logic bench and reset test figures from Icarus
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ("failures", "unknown_outputs")

# each figure comes once from the RTL and once from the mapping that ngspice runs
RUNS = 2


def main():
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run_rtl.sh")], capture_output=True, text=True)
    found = {name: re.findall(rf"(?m)^{name} = (\d+)$", done.stdout) for name in FIGURES}
    missing = [name for name, values in found.items() if len(values) != RUNS]
    if missing:
        print(f"rtl: the Icarus benches did not print {' and '.join(missing)} {RUNS} times:\n"
              f"{done.stdout[-1500:]}{done.stderr[-1500:]}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {sum(int(value) for value in found[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
