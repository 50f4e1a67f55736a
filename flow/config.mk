FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
# The kit has ss views at 1.60 V at most and ff views at 1.95 V at least, the nearest
# outside 1.71 to 1.89 V. At those voltages the -40 C views are the slower ss and give
# the faster flops at ff, so they bracket -40 to 85 C as well.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# repair and routing
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7

# The kit's SPICE gives the 0.5 um hvt pmos of these delay cells 0.62 uA of off-state
# leakage at ss and 85 C, fifty times the rest of the block, so hold repair must use others
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2
