FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = woosa_search
export DESIGN_NICKNAME = woosa_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(realpath $(FLOW_DIR)/../rtl/woosa_search.sv)
export SDC_FILE = $(FLOW_DIR)/woosa_search.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and timing at both ends of the library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
