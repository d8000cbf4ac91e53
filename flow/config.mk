# Ready logic on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = klatick_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/clock_ready.sv $(PROJECT_DIR)/rtl/klatick_logic.sv
export SDC_FILE = $(FLOW_DIR)/klatick_logic.sdc

# Keep the SDC path for the hooks, because the flow clears SDC_FILE after synthesis
export KLATICK_SDC = $(SDC_FILE)

# Time and repair both Liberty corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A smaller core leaves no room for the platform's TopMetal1 straps (PDN-0185).
export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.6

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# Hooks
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
