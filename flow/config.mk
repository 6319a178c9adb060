FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# ss_100C_1v60 and ff_n40C_1v95 are the kit's slow and fast sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export NUM_CORES = 2

# the flow clears SDC_FILE before CTS, so the hooks read it under this name
export SDC_FILE = $(FLOW_DIR)/sar_controller.sdc
export CONTROLLER_SDC = $(SDC_FILE)

# at 35% detailed routing ends clean after five iterations
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/conb_padding.tcl
