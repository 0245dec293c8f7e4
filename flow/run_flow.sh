#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh : rms_ctrl through the OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
run="$(realpath -m "${1:-$root/build/flow}")"
cores="${FLOW_CORES:-2}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
export TMPDIR=/tmp

# ---- run-time copies ---------------------------------------------------------
# The folder is emptied first, so it must lie under build/ or outside the project
if [[ "$root/" == "${run%/}/"* || ( "$run" == "$root"/* && "$run" != "$root"/build/* ) ]]; then
    echo "run_flow: $run is not a folder that may be emptied" >&2
    exit 1
fi
rm -rf "$run"
mkdir -p "$run"
cp "$root/rtl/rms_ctrl.sv" "$root"/flow/{config.mk,rms_ctrl.sdc,post_cts.tcl,report.tcl} "$run/"

# The platform's DRC deck asks for four threads and leaves the front-end rules
# out. The copy runs on one thread with them in, and the platform sets its own
# path after the design's settings, so the copy is named on the command line.
deck="$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc"
sed -e 's/^threads([0-9]*)$/threads(1)/' -e 's/^FEOL *= *false/FEOL = true/' "$deck" > "$run/sky130hd.lydrc"
if ! grep -qx 'threads(1)' "$run/sky130hd.lydrc" || ! grep -q '^FEOL = true' "$run/sky130hd.lydrc"; then
    echo "run_flow: $deck no longer has the threads() and FEOL lines to set" >&2
    exit 1
fi

# ---- stock flow --------------------------------------------------------------
cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" FLOW_RUN="$run" WORK_HOME="$run" \
    NUM_CORES="$cores" KLAYOUT_DRC_FILE="$run/sky130hd.lydrc" finish drc > "$run/flow.log" 2>&1 || {
    tail -40 "$run/flow.log" >&2
    echo "run_flow: the flow stopped, see $run/flow.log" >&2
    exit 1
}

# ---- sign-off figures ----------------------------------------------------------
kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rcx="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
FLOW_RUN="$run" \
FLOW_RESULTS="$run/results/sky130hd/rms_ctrl/base" \
SLOW_LIB="$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
FAST_LIB="$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
RCX_MAX="$rcx.max.calibre" \
RCX_MIN="$rcx.min.calibre" \
RMS_SDC="$run/rms_ctrl.sdc" \
    openroad -exit -no_init -threads 1 "$run/report.tcl" > "$run/report.log" 2>&1 || {
    tail -40 "$run/report.log" >&2
    echo "run_flow: the final report failed, see $run/report.log" >&2
    exit 1
}
echo "$run/report.log"
