# ---------------------------------------------------------------------------
# rms_ctrl.sdc : timing constraints of the conversion logic
# ---------------------------------------------------------------------------
current_design rms_ctrl

# ---- clock -------------------------------------------------------------------
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---- on-chip variation ---------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- boundary ------------------------------------------------------------------
# Every input arrives through a kit buffer, and the analog controls each drive
# a buf_2 and a short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {tm obs force_in cmp}]
set_load 0.012 [get_ports {pd_n rrst seg[*] sdet spad}]
set_load 0.050 [get_ports {code[*] valid}]

# ---- asynchronous inputs ---------------------------------------------------------
# TM is the asynchronous reset, and OBS, FORCE and CMP enter two-flop
# synchronisers, so none has a clock. A bound keeps the reset tree and the
# synchroniser inputs short, and their hold has no meaning.
set asynchronous [get_ports {tm obs force_in cmp}]
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ---- outputs ---------------------------------------------------------------------
# The switches and the ramp take their controls within a third of a clock, and
# the tester strobes CODE and VALID no earlier.
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
