# ---------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for rms_ctrl on sky130hd
# ---------------------------------------------------------------------------
# FLOW_RUN is the run-time folder that flow/run_flow.sh fills

export DESIGN_NAME        = rms_ctrl
export DESIGN_NICKNAME    = rms_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_RUN)/rms_ctrl.sv
export SDC_FILE           = $(FLOW_RUN)/rms_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 0

# ---- corners ---------------------------------------------------------------
export KIT_LIB            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_1

# ---- clock tree ----------------------------------------------------------------
# Small buffers and no dummy loads, because the logic's leakage counts in the
# sleep current and 32 MHz needs no strong tree
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_4

# ---- timing repair -----------------------------------------------------------
# The tree is built first and the repair then runs on propagated clocks, with
# the SDC read again under a name of its own because SDC_FILE is gone by then.
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_RUN)/post_cts.tcl
export RMS_SDC                = $(FLOW_RUN)/rms_ctrl.sdc
