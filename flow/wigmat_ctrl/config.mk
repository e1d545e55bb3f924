# ============================================================================
# config.mk: stock ORFS flow settings for wigmat_ctrl
# ============================================================================

WIGMAT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WIGMAT_ROOT := $(abspath $(WIGMAT_FLOW)/../..)
PDK_ROOT    ?= /opt/pdk
HD_LIBS      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = wigmat_ctrl
export DESIGN_NICKNAME    = wigmat_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(WIGMAT_ROOT)/rtl/wigmat_ctrl.sv
export SDC_FILE           = $(WIGMAT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock rule reads "-period 100" from the SDC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core holds one met4 and one met5 strap of the stock grid.
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.50

# buffer_ports picks the delay cell clkdlybuf4s15_1 by itself, which costs
# CODE half a nanosecond of its 2 ns.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The port budgets follow the clock tree, so the repair after CTS runs in
# post_cts.tcl with the SDC read again (WIGMAT_SDC: SDC_FILE is unset there).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WIGMAT_FLOW)/post_cts.tcl
export WIGMAT_SDC             = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.10

# conb_1 beside some cells breaks npc.2, so every legalisation pads it.
export PRE_DETAIL_PLACE_TCL = $(WIGMAT_FLOW)/padding.tcl
export PRE_CTS_TCL          = $(WIGMAT_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WIGMAT_FLOW)/padding.tcl

# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------
export OR_SEED = 7
