# Offset search on sky130hd

export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM = sky130hd

CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ARMWAKE_ROOT := $(abspath $(CONFIG_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The kit's gating cell stands in for the behavioural latch of the RTL.
export VERILOG_FILES = $(ARMWAKE_ROOT)/rtl/offset_search.sv $(CONFIG_DIR)/clock_gate.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# slow and fast corners
# At -40 C the ss library has the slowest gates and flops, and the ff library the fastest
# flops and clock cells, which start every hold path.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

export OR_SEED = 7
