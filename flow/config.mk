# sram_calibration through the stock flow on ihp-sg13g2, read by benches/logic_flow.py
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = sram_calibration
export DESIGN_NICKNAME = sram_calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sram_calibration.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/sram_calibration.sdc

# Both Liberty corners in every session, so that repair sees slow setup and fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Slack at each Liberty corner, written after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl

# Tracks on the cells' grid and a layer adjustment of 0.3, against slow pin access
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
