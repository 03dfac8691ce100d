# ORFS configuration of the test-mode register, read through DESIGN_CONFIG by run.sh
export DESIGN_NAME = test_mode_register
export DESIGN_NICKNAME = test_mode_register
export PLATFORM = sky130hd

export REGISTER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export VERILOG_FILES = $(REGISTER_ROOT)/logic/test_mode_register.sv
export SDC_FILE = $(REGISTER_ROOT)/logic/flow/register.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period from the SDC's text, which names it through a variable, so it is given here
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Timing corners: slow at 100 C and 1.60 V, fast at -40 C and 1.95 V, around vdd_logic 1.62 to 1.98 V
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.55

# Per-corner worst slack after extraction, written in the final report step
export POST_FINAL_REPORT_TCL = $(REGISTER_ROOT)/logic/flow/corner_slack.tcl
