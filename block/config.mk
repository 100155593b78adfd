# gd8 routed block for OpenROAD-flow-scripts
# The top Makefile passes GD8_ROOT and GD8_BLOCK (the build folder) as absolute paths.

export DESIGN_NAME = gd8_block
export PLATFORM = gd8
export PLATFORM_DIR = $(GD8_BLOCK)/platform

export SYNTH_NETLIST_FILES = $(GD8_BLOCK)/design/gd8_block.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(GD8_BLOCK)/design/gd8_block.sdc

# Floorplan
# The core starts on a whole number of sites and Metal1 pitches, so that the row's
# tracks and the cells' pins line up.
export DIE_AREA = 0 0 76.8 80.64
export CORE_AREA = 4.8 6.72 72.0 73.92
export PLACE_DENSITY = 0.6

export OR_SEED = 1
