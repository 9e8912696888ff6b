# levcal4_cal on the stock OpenROAD flow, sky130hd
# Paths count from this file, so the flow can run in any folder under build/.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = levcal4_cal
export DESIGN_NICKNAME = levcal4_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/levcal4_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)levcal4_cal.sdc

# corners
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# tie cell padding
export PRE_RESIZE_TCL = $(FLOW_DIR)padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl

export OR_SEED = 1
