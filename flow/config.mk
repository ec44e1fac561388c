export DESIGN_NAME = scaduty_cal
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/scaduty_cal.sv
export SDC_FILE = $(FLOW_DIR)/scaduty_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# CORNERS
# The flow repairs only the corners it loads, so both ends are given.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' 0.48 um sites and 3.78 um rows, which
# slows the detailed router. Pitches of 0.48 and 0.42 land on both.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Decap cells placed after routing were not clean on this kit, so the fill
# is fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
