# flip_ctrl through the stock OpenROAD flow on sky130hd

export DESIGN_NAME = flip_ctrl
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/flip_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# slow and fast corners
# ff_n40C_1v95 is the fastest hd view (a flop's clock to Q is 5 % shorter than at ff_100C_1v95),
# so it bounds hold and the earliest tick. The kit has no view at 125 C.
HD_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs hold before routing and with both corners loaded at once, so it is given
# 0.1 ns more than the final timing at one corner needs.
export HOLD_SLACK_MARGIN = 0.1

# The core takes every output straight from a flop, so buffer_ports is skipped.
export DONT_BUFFER_PORTS = 1

# floorplan
export CORE_UTILIZATION = 40
