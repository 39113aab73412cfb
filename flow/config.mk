export DESIGN_NAME = katri_seq
export DESIGN_NICKNAME = katri_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_WORK)/katri_seq.sv
export SDC_FILE = $(FLOW_WORK)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The pins sit on met3 at the die edge. With the default margin a met4 stripe can land at the
# core edge, and its met3 via pads break spacing to the pins.
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
