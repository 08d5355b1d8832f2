# ORFS design configuration of the controller, read by flow/run.sh
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns, so that parasitics after routing leave it positive.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# The Liberty's fanout limit of 8 holds on the clock tree too, so the leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The fill comes after detailed routing, and decap cells placed there are not
# clean, so the fill has none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
