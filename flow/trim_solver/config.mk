export DESIGN_NAME     = trim_solver
export DESIGN_NICKNAME = trim_solver
export PLATFORM        = sky130hd

TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TRIM_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(abspath $(TRIM_FLOW_DIR)/../../rtl/trim_solver.sv)
export SDC_FILE           = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's own carry chains in place of the flow's Kogge-Stone map. The solver has slack to spare, and the netlist
# is a third smaller, which keeps routing inside the run-time budget. The variable must not be empty, so it
# carries -booth, which finds no multiplier to act on here.
export SYNTH_OPERATIONS_ARGS = -booth

# SLOW AND FAST CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A sparse floorplan starts detailed routing with fewer violations, so it needs fewer passes.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# REPAIR
# SDC_FILE is unset by the time of the clock tree, so the post-tree script finds it under this name.
export TRIM_SOLVER_SDC         = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(TRIM_FLOW_DIR)/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SETUP_SLACK_MARGIN      = 0.5
export HOLD_SLACK_MARGIN       = 0.2
