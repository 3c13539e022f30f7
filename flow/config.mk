# flow/run.sh sets FM_ROOT (the project's root) and the work folder.
export DESIGN_NAME     = fm_ctrl
export DESIGN_NICKNAME = fm_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FM_ROOT)/rtl/fm_ctrl.sv
export SDC_FILE      = $(FM_ROOT)/flow/constraint.sdc
# SDC_FILE is unset from CTS on; the post-CTS hook reads the SDC under this name.
export FM_SDC        = $(FM_ROOT)/flow/constraint.sdc

# Yosys's own reader takes the RTL as it is (same 598 flops as read_slang).
export SYNTH_HDL_FRONTEND =
# The Makefile reads the SDC's period as ps; 50 ns it is.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# Repair at both corners, not the platform's typical one alone.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Port budgets follow the clock tree: the stock post-CTS repair is replaced by
# flow/post_cts.tcl, which reads the SDC again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FM_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
