# ----------------------------------------------------------------------------
# config.mk  ORFS settings of gp_logic on ihp-sg13g2
# ----------------------------------------------------------------------------
export DESIGN_NAME             = gp_logic
export DESIGN_NICKNAME         = gp_logic
export PLATFORM                = ihp-sg13g2

export VERILOG_FILES          ?= $(PROJECT_ROOT)/rtl/gp_logic.sv
export SDC_FILE                = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND      = slang
export ABC_AREA                = 1

# ---- corners ----
export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN       = 0.1
# A 100 ns period leaves setup no work after global routing.
export SKIP_INCREMENTAL_REPAIR = 1

# ---- floorplan and placement ----
export CORE_UTILIZATION        = 55
export CORE_ASPECT_RATIO       = 1
export PLACE_DENSITY           = 0.65
export MAKE_TRACKS             = $(PROJECT_ROOT)/flow/make_tracks.tcl

# ---- clock tree ----
# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 100
# Small buffers: the tree of the ungated clock drives 13 sinks at 10 MHz,
# and its power is most of the logic's.
export CTS_BUF_LIST            = sg13g2_buf_2 sg13g2_buf_4

# ---- routing and fill ----
export FASTROUTE_TCL           = $(PROJECT_ROOT)/flow/fastroute.tcl
# Decaps added as fill after routing are not DRC clean on this kit, so the
# fill uses filler cells only.
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
