# ============================================================================
# config.mk  Stock-flow settings of the range controller
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = cruvet_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/cruvet_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/cruvet_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = BACKOFF 4

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The cells are slower cold than hot at 1.60 V, so ss_n40C_1v60 bounds the
# macro's slow end (1.71 V, 0 C) and ff_n40C_1v95 its fast end (1.89 V, 0 C).
# The kit has no slow file between 1.60 and 1.71 V and no fast one between
# 1.89 and 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY_LB_ADDON = 0.2
export IO_CONSTRAINTS         = $(FLOW_DIR)/pins.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# The flow's own repair after the tree runs before the port budgets move to
# the mean clock arrival, so it is skipped and post_cts.tcl repairs instead.
# The SDC's path is passed under a name of its own, because SDC_FILE is
# unset in that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CRUVET_SDC             = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export OR_SEED = 42
