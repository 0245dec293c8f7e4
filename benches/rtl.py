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


def main():
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run_rtl.sh")], capture_output=True, text=True)
    found = {name: re.findall(rf"(?m)^{name} = (\d+)$", done.stdout) for name in FIGURES}
    missing = [name for name, values in found.items() if len(values) != 1]
    if missing:
        print(f"rtl: the Icarus benches printed no single {' or '.join(missing)}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}",
              file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name][0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
