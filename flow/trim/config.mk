export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(TRIM_ROOT)/flow/trim/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 244000

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Port budgets follow the clock tree, so timing is repaired after the SDC is read again in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_ROOT)/flow/trim/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
