export DESIGN_NAME = calib4
export DESIGN_NICKNAME = calib4
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_CONFIG_DIR)../rtl/calib.sv $(FLOW_CONFIG_DIR)../rtl/calib4.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint4.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners in every timing step
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 120 120
export CORE_AREA = 25 25 95 95
export PLACE_DENSITY = 0.55

# Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
