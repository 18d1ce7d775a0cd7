# thermo_ctrl on sky130hd through the stock OpenROAD flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = thermo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/thermo_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/thermo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The fast corner is taken cold, because at 1.95 V the cells are faster at -40 C than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30

# per-corner slack
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
