# the four-op-amp build of the calibration logic, as the cascade uses it; the rest is the filter's
FLOW_CONFIG4_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
include $(FLOW_CONFIG4_DIR)config.mk

export DESIGN_NAME = calib4
export DESIGN_NICKNAME = calib4
export VERILOG_FILES = $(FLOW_CONFIG4_DIR)../rtl/calib.sv $(FLOW_CONFIG4_DIR)../rtl/calib4.sv
export SDC_FILE = $(FLOW_CONFIG4_DIR)constraint4.sdc
