#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : routed slack and violations of the logic
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from flow_report import FlowReportError, figures, stale_views  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    done = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(run)], capture_output=True, text=True)
    if done.returncode:
        print(f"flow: the OpenROAD flow failed:\n{done.stderr[-2000:]}", file=sys.stderr)
        return 1

    slacks, found = figures(run)
    print("* routed rms_ctrl, ss_100C_1v60 with the kit's maximum RC and ff_n40C_1v95 with its minimum, 5 % derate")
    for (check, corner), slack in sorted(slacks.items()):
        print(f"* {check} slack {slack:.4f} ns at the {corner} corner")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")

    # The leakage and power scripts read the committed views, so a stale copy fails here
    stale = stale_views(run)
    if stale:
        print(f"flow: {', '.join(stale)} differ from this run: run make flow and commit them", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
