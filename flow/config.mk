# ============================================================================
# config.mk                    ORFS settings of the sequencer
# ============================================================================

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR     := $(abspath $(FLOW_DIR)/../rtl)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# The slang front end defines SYNTHESIS, so the clock gates are kit cells.
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(RTL_DIR)/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The platform repairs timing at its typical corner alone unless both
# extremes are listed here.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
# Repair and routing
# ----------------------------------------------------------------------------
# Hold is repaired to 0.1 ns, because the flow times both corners in one
# session on its own parasitics, and its slack can differ from sign-off's.

export HOLD_SLACK_MARGIN = 0.10
export OR_SEED           = 42
export NUM_CORES         = 1
