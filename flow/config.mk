# FAITE logic floorplan and flow settings

FAITE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FAITE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = faite_logic
export DESIGN_NICKNAME = faite_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(FAITE_FLOW)/../rtl/faite_logic.sv
export SDC_FILE = $(FAITE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FAITE_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FAITE_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Keep the pins clear of the edge stripe's via stacks, which a 2 um margin
# left too close to the met3 pins on the right edge for detailed routing.
export CORE_MARGIN = 8
