export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# results go under build/, never into the installed flow
export WORK_HOME = $(abspath $(DESIGN_DIR)/../build/flow)

# the flow reads the SDC's period as picoseconds, but sky130 times are in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1

export CORE_UTILIZATION = 50
export NUM_CORES = 2

# repair both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the built tree, so timing is repaired after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CONSTRAINT_SDC = $(SDC_FILE)
