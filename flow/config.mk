export DESIGN_NAME = event_readout
export PLATFORM    = sky130hd

PROJECT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR      := $(abspath $(PROJECT_FLOW_DIR)/..)

export VERILOG_FILES      = $(PROJECT_DIR)/logic/event_readout.sv
export SDC_FILE           = $(PROJECT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs hold with both corners loaded in one session, while each corner is
# timed alone after routing, so hold is repaired to 0.1 ns rather than to zero.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# A met4 strap of the power grid can fall on the core's edge, and a met3 pin beside its
# via stack could not be routed clean. A 4 um margin keeps the pins clear of it.
export CORE_MARGIN = 4

# Port buffers are otherwise delay cells (clkdlybuf4s15_1), which give ack an edge of
# 0.8 ns on its 50 fF column line at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
