# Sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../logic/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both ends of 0 C to 70 C at 1.62 V to 1.98 V
# The kit has no library at these supplies. Its 1.60 V library at -40 C is
# slower than at 100 C, and its 1.95 V library at -40 C has the fastest
# flip-flops, which is what hold depends on.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
