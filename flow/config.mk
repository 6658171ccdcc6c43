# ==============================================================================
# config.mk  stock OpenROAD flow settings of the period counter
# ==============================================================================
# COUNTER_RTL is the project's rtl folder, given by counter_flow.sh; the
# other files are copied beside this one into the run folder.

export DESIGN_NAME     = period_counter
export DESIGN_NICKNAME = period_counter
export PLATFORM        = ihp-sg13g2

# sources
export VERILOG_FILES          = $(COUNTER_RTL)/period_counter.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 31250

# library corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl

# clock tree
# The library's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# routing and fill
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
