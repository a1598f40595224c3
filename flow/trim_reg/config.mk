# ----------------------------------------------------------------------------
# config.mk    ORFS settings of the trim register block
# ----------------------------------------------------------------------------

export DESIGN_NAME        = trim_reg
export PLATFORM           = ihp-sg13g2
export NUM_CORES          = 2

# ---- sources ----------------------------------------------------------------

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# SDC_FILE is erased before the post-CTS hook, which reads this name instead.
export TRIM_REG_SDC       = $(SDC_FILE)

# ---- corners ----------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement ------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl

# ---- clock tree and repair --------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ---- routing and finish -----------------------------------------------------

export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# Filler only: decap cells placed after routing can break the design rules.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
