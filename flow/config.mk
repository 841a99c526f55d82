# Conversion control on sky130hd

export DESIGN_NAME     = conversion_control
export DESIGN_NICKNAME = conversion_control
export PLATFORM        = sky130hd

export CONTROL_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(CONTROL_DIR)/..)

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/conversion_control.sv
export SDC_FILE           = $(CONTROL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Timing corners
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100
