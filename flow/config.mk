# Transmitter logic flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = tx_logic

# Sources, package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,tx_pkg.sv word_mux.sv prbs.sv ffe_taps.sv \
                         impedance_cal.sv sequencer.sv registers.sv tx_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow clears SDC_FILE before the clock tree step, so the hook after it reads LOGIC_SDC.
export LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 0
export SKIP_LAST_GASP = 1

# Port budgets follow the built tree, so the SDC is read again after clock tree synthesis and repair runs there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Slack of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Skip the final report's IR drop analysis, which the bench does not read
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
