# ORFS configuration of the calibration controller baglin_cal (ihp-sg13g2, sg13g2_stdcell).
# Run by flow/run.sh, which sets FLOW_DIR, RTL_DIR and WORK_HOME; all output goes to WORK_HOME.
export DESIGN_NAME     = baglin_cal
export DESIGN_NICKNAME = baglin_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/baglin_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset after synthesis; the post-CTS script reads the SDC under this name
export BAGLIN_SDC         = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# both corners repaired, each with its own Liberty (slow 1.08 V 125 C, fast 1.32 V -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# 177 cells, 2,600 um2 after repair: a core near 89 um square (die 126 um) leaves room for the stock
# grid's TopMetal1 stripes (75.6 um pitch) inside its rings
export CORE_UTILIZATION = 30
# cells spread at 60 %: short wires, room for hold buffers
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, buffers along the root
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# timing repair after the tree is the post-CTS script's, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
# repair to 0.1 ns of slack, so that the flow's last slack (within 25 ps of a single-corner
# sign-off) stays positive
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# tracks on the cells' grid (0.48 x, 0.42 y), a routing layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only: no decap cells (placed before detailed routing)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
