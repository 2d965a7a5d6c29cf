# trio_tx_ctrl on sky130hd through the stock flow
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = trio_tx_ctrl
export DESIGN_NICKNAME = trio_tx_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# The port budgets follow the clock tree, so the SDC is read again once the tree is built
# (SDC_FILE is unset by then), and timing is repaired after that.
export TRIO_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# corners
# ss at 1.60 V and 100 C lies beyond the lane's slow corner (1.71 V, 85 C), ff at 1.95 V and -40 C beyond
# its fast one (1.89 V, -20 C), since the kit has no Liberty at the lane's own points.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
# One free site on either side of every cell keeps neighbouring pins' access vias apart, which the
# router would otherwise fight over on met1. The target density counts that padding.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.62
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 0

# routing
# Global routing gets little of met1, so horizontal runs go to met3 (flow/fastroute.tcl). The
# detailed router takes the access points that global routing computed and kept up to date,
# because computing them again costs about five CPU minutes. Both antenna repairs are therefore
# our own (flow/post_grt.tcl with diodes and flow/antenna_guard.py, flow/post_drt.tcl only when a
# net is left over).
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export SKIP_ANTENNA_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)post_grt.tcl
export TRIO_FLOW_DIR = $(FLOW_DIR)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)post_drt.tcl

# repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
