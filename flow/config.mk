# Cerastep control logic in the stock flow

PDK_ROOT ?= /opt/pdk
CERASTEP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CERASTEP_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cerastep_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(CERASTEP_ROOT)/rtl/cerastep_ctrl.sv
export SDC_FILE = $(CERASTEP_ROOT)/flow/cerastep_ctrl.sdc

# Time the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CERASTEP_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CERASTEP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Size the floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4
