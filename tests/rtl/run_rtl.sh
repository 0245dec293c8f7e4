#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_rtl.sh : rms_ctrl Icarus benches on the RTL and its mapping
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="$root/build/rtl"
mapped="$build/rms_ctrl_mapped.v"
mkdir -p "$build"

# The real-number model of the analog blocks with an ideal converter's parameters
analog=("$root/model/rms_analog.sv" "$root/tests/rtl/analog_model.sv")
params="+rms_params=$root/tests/rtl/ideal_params.txt"

# The mapping is the Yosys netlist that ngspice runs, written by make rtl
if [ ! -f "$mapped" ]; then
    echo "missing $mapped: run make rtl first" >&2
    exit 1
fi

# Build
for design in rtl mapped; do
    source_file="$root/rtl/rms_ctrl.sv"
    [ "$design" = mapped ] && source_file="$mapped"
    for bench in tb_rms_ctrl tb_rms_ctrl_reset; do
        iverilog -g2012 -Wall -s "$bench" -o "$build/${bench}_$design.vvp" \
            "$source_file" "${analog[@]}" "$root/tests/rtl/$bench.sv"
    done
done

# Run all four, then report the worst exit status
status=0
for design in rtl mapped; do
    for bench in tb_rms_ctrl tb_rms_ctrl_reset; do
        echo "# $bench on the $design"
        vvp -n "$build/${bench}_$design.vvp" "$params" || status=$?
    done
done
exit "$status"
