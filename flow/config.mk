FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = korclk_logic
export DESIGN_NICKNAME = korclk_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/korclk_logic.sdc

# The SDC's periods are variables, which ORFS can't read for ABC: clk_ref's 10 ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# corners
# The kit has no view at 1.71 V or 125 C: ss at 1.60 V and 100 C and ff at 1.95 V and -40 C
# bracket the supply and temperature range.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree runs in post_cts.tcl, once the SDC has been read again against the
# built tree. SDC_FILE is cleared in that stage, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export KORCLK_SDC = $(SDC_FILE)

# rst_n clears the clk_log divider ahead of the SDC's reference pins, where report_checks -from
# never ends.
export SKIP_REPORT_METRICS = 1

# hooks
export PRE_SYNTH_TCL = $(FLOW_DIR)/clock_gate.tcl
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/pin_metal.tcl
