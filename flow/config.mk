# Output stage on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = output_stage
export DESIGN_NICKNAME = output_stage
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/output_stage.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/output_stage.sdc

# Give ABC the half period in ps
# The fine registers launch on the falling edge into code, and the SDC's ns would be read as ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Leave adders to ABC
# The kit's full adders chained the ones count into a path 0.3 ns over the half period.
export ADDER_MAP_FILE :=

# Repair both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the core
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Repair timing after the tree, once port budgets count from it
# The flow unsets SDC_FILE before the hook, so the hook reads the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export OUTPUT_STAGE_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Fix the detailed router's seed
export OR_SEED = 1

# Write the slack of each corner for the run script
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
