# FLOW_PROJECT is set by flow/run.sh to the project's root.
export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners it is given, so both extremes of
# the channel's supply and temperature are loaded.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired with margin because the flow's own timing and the final
# check differ by up to a few tens of ps.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The block is small, so the die is set by hand to hold two met4 and two
# met5 straps of the platform's power grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
