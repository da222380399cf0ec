export DESIGN_NAME = chiq_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/chiq_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/chiq_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS takes the number after -period as picoseconds for ABC, and the SDC is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair at both corners
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow unsets SDC_FILE before clock tree synthesis, so the hook finds the SDC under its own name.
# Timing is repaired there, after the port delays have moved to the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)

# route
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED = 7
