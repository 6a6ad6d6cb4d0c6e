# ------------------------------------------------------------------------------
# config.mk   Stock-flow settings of the conversion logic
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME            = ilivet_ctrl
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(abspath $(FLOW_DIR)/../logic/ilivet_ctrl.sv)
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# The platform's adder map made the counter's carry a chain of 11 half adders,
# with -1.6 ns of setup slack on CK4 at the slow corner. ABC maps it instead.
export ADDER_MAP_FILE        :=

# Corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# The SDC's port delays count from the built clock tree, so the tree is
# repaired in a hook that reads the SDC again first. ORFS has unset SDC_FILE
# by then, so the hook finds the file under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export ILIVET_SDC             = $(FLOW_DIR)/constraint.sdc
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/padding.tcl
