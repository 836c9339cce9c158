# gyra_dec through the stock sky130hd flow
export DESIGN_NAME = gyra_dec
export PLATFORM    = sky130hd

GYRA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(GYRA_ROOT)/rtl/gyra_dec.sv
export SDC_FILE           = $(GYRA_ROOT)/flow/gyra_dec.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The outputs leave their flops with no port buffer, because a buffer adds about 0.25 ns at the slow
# corner and the 1.5 ns output bound has no room for it.
export BUFFER_PORTS_ARGS = -inputs

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
