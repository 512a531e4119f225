# dawlatch_logic on the kit's stock OpenROAD flow (ORFS), run by flow/flow.py
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dawlatch_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/dawlatch_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's liberty; the flow repairs at both ends, synthesis maps on typical
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan: 40 % of a square core, 2 um to the die (67 x 67 um in all), no ring;
# the supply leaves on TopMetal1 stripes
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# the platform's tracks miss the cells' grid (signoff help closing)
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# decaps placed after routing are not clean; fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner worst slacks after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
