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

from flow_report import FlowReportError, check_views, print_figures  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    done = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh"), str(run)], capture_output=True, text=True)
    if done.returncode:
        print(f"flow: the OpenROAD flow failed:\n{done.stderr[-2000:]}", file=sys.stderr)
        return 1

    print("* routed rms_ctrl, ss_100C_1v60 with the kit's maximum RC and ff_n40C_1v95 with its minimum, 5 % derate")
    print_figures(run)

    # The leakage and power scripts read the committed views, so a stale copy fails here
    return check_views(run)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
