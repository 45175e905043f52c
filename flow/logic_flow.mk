# ORFS design configuration of lna_test_ctrl, run by flow/logic_flow.py

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = lna_test_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/lna_test_ctrl.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/lna_test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, typical for synthesis as in make logic
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# The platform's TopMetal straps (13.6 um offset, 40 um in all) need a core of at
# least 53.6 um each way, and its ring needs 16.5 um outside the core.
export DIE_AREA = 0 0 94.56 99.54
export CORE_AREA = 20.16 22.68 74.4 79.38
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# The Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/fill_before_route.tcl

export NUM_CORES = 2
export OR_SEED = 7
