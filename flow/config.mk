export DESIGN_NAME = mode_control
export DESIGN_NICKNAME = mode_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_HOME)/rtl/mode_control.sv
export SDC_FILE = $(PROJECT_HOME)/flow/mode_control.sdc
export SYNTH_HDL_FRONTEND = slang

# both liberty sets, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# floorplan
# the core keeps the platform's margin of 17.5 um for the supply ring
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# clock tree within the liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' own grid
export MAKE_TRACKS = $(PROJECT_HOME)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_HOME)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
