export DESIGN_NAME = ormct2_logic
export DESIGN_NICKNAME = ormct2_logic
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_CONFIG_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring sits outside the core and needs about 17 um, so the die is 20 um larger
# on every side than the 100 um core.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

# routing tracks on the cell grid
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# clock tree
# Liberty limits every driver to a fanout of 8, the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
