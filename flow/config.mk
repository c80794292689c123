FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME ?= mitdrop_logic
export VERILOG_FILES ?= $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis
# a 62.5 ns clock leaves every path short, so abc maps for area
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 62500

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree
# the port delays count from the built tree, so the constraints are read again before the repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# routing
# the detailed router reuses the pin access that global routing found, which saves about a fifth of the CPU time
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
