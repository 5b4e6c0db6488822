# amp_cal flow configuration

export DESIGN_NAME = amp_cal
export DESIGN_NICKNAME = amp_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/amp_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Tracks on the cell grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, the clock too, so the leaves
# are clustered by 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
