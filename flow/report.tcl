# ---------------------------------------------------------------------------
# report.tcl : routed slack and violations of rms_ctrl
# ---------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

# ---- parasitics ------------------------------------------------------------------
# The slow corner takes the kit's maximum RC rules and the fast corner its minimum
read_db $results/6_final.odb
foreach {corner rules} [list slow $::env(RCX_MAX) fast $::env(RCX_MIN)] {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $::env(FLOW_RUN)/rms_ctrl_$corner.spef
}

# ---- corners -----------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(RMS_SDC)
foreach corner {slow fast} {
    read_spef -corner $corner $::env(FLOW_RUN)/rms_ctrl_$corner.spef
}

# ---- slack -----------------------------------------------------------------------
# One line per corner and check, in ns, over every path group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach end [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
            set slack [sta::time_sta_ui [$end slack]]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq ""} {
            error "no $check path at the $corner corner"
        }
        puts [format "%s_slack %s = %.4f" $check $corner $worst]
    }
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded

# ---- electrical rules and antennas -------------------------------------------------
# The counts need the checks run once first, or the fanout count crashes
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"
