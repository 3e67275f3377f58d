here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = jaldo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(here)../rtl/jaldo_ctrl.sv
export SDC_FILE = $(here)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired to 100 ps, not to zero, because routed parasitics can move it by some tens of ps
export HOLD_SLACK_MARGIN = 0.1

# the synthesised cells fill 50% of the core, which leaves room for the hold buffers on the range and trim requests
# and the clock tree
export CORE_UTILIZATION = 50
