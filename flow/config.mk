# etaclamp_ctrl in the stock OpenROAD flow, sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = etaclamp_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/etaclamp_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/etaclamp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow Liberty lies beyond the 1.62 V and 85 C ends of the range. The fast one is
# the kit's fastest, at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The block is three cells and their load buffers. The die is sized to hold one
# met4 and one met5 strap of the platform's grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
