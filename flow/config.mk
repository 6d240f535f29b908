# lacoil_seq through the sky130hd flow
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lacoil_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/lacoil_seq.sv
export SDC_FILE = $(FLOW_SOURCE)/lacoil_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty corners
# The slow view is the ss_cold corner itself (ss, -40 C, 1.6 V). The kit has no ff view at 125 C, so the
# fast view is ff at -40 C and the logic supply's top of 1.95 V, faster than ff at 100 C, and it bounds
# hold at the ff_hot corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_checks.tcl
