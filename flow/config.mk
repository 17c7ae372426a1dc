# pll_ctrl on the stock asap7 flow

export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

PLL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PLL_ROOT := $(abspath $(PLL_FLOW_DIR)/..)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PLL_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PLL_ROOT)/rtl
export SDC_FILE = $(PLL_FLOW_DIR)/pll_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1250
export SYNTH_ARGS = -noabc
export ABC_AREA = 1

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads the SDC under this name
export PLL_SDC_FILE = $(SDC_FILE)

# Corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Timing repair
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 30
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PLL_FLOW_DIR)/post_cts.tcl

# Runs
export SKIP_REPORT_METRICS = 1
export OR_SEED = 17
export NUM_CORES ?= 2
