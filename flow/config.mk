ADPLL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = asap7
export DESIGN_NAME = adpll_logic
export DESIGN_NICKNAME = adpll_logic

export VERILOG_FILES = $(sort $(wildcard $(ADPLL_FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(ADPLL_FLOW_DIR)/adpll_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the analog blocks are low-threshold, and the logic uses the same devices
export ASAP7_USE_VT = LVT

# synthesis maps to the slow library, and every later step times both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

export POST_FINAL_REPORT_TCL = $(ADPLL_FLOW_DIR)/corner_report.tcl

# abc hangs in a long temporary path
export TMPDIR = /tmp
