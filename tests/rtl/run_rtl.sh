#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_rtl.sh : build and run the rms_ctrl Icarus benches
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build"

# Build
iverilog -g2012 -Wall -s tb_rms_ctrl -o "$build/tb_rms_ctrl.vvp" \
    "$root/rtl/rms_ctrl.sv" "$root/tests/rtl/tb_rms_ctrl.sv"
iverilog -g2012 -Wall -s tb_rms_ctrl_reset -o "$build/tb_rms_ctrl_reset.vvp" \
    "$root/rtl/rms_ctrl.sv" "$root/tests/rtl/tb_rms_ctrl_reset.sv"

# Run both, then report the worse exit status
status=0
vvp -n "$build/tb_rms_ctrl.vvp" || status=$?
vvp -n "$build/tb_rms_ctrl_reset.vvp" || status=$?
exit "$status"
