# Controller on the stock flow

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pll_controller
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog through slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Repair at both library corners, with the 5 % derate loaded at every stage
export CORNERS = slow fast
export PLATFORM_TCL = $(FLOW_DESIGN_DIR)/derate.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Time the ports from the built tree before repair
# SDC_FILE is gone by the CTS stage, so the constraints travel under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export CONTROLLER_SDC = $(FLOW_DESIGN_DIR)/constraint.sdc
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# Put the tracks on the cells' grid
# The platform's own Metal1 to Metal5 tracks miss the site and row pitches, which slows routing.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Fill without decaps, before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill.tcl

# Leave the deck's density rules to the chip
# They judge global densities and 800 um windows, which a block of 0.3 mm can't meet alone. With the
# flow's metal fill it reached 19.8 % on Metal1 and 23.5 % on Activ against a floor of 35 %.
export KLAYOUT_CMD = $(shell command -v klayout) -rd densityRules=false

# Report the slack of each corner on the extracted layout
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
