# freq_counter on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = freq_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/freq_counter.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Time and repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Report every corner on its own after the final timing
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
