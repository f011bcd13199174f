export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/sequencer.sv  # FLOW_PROJECT from flow/run.sh
export SDC_FILE      = $(FLOW_PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners it is given. These are the kit's
# nearest views to slow_hot (1.62 V, 85 C) and fast_cold (1.98 V, -20 C).
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns on the flow's estimated parasitics, so that the
# fast corner keeps its margin on the extracted ones.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The block is small, so the die is set by hand to hold two met4 and two
# met5 straps of the platform's power grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
