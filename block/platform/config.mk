# gd8 platform for OpenROAD-flow-scripts
# PLATFORM_DIR is the assembled copy under build/block/platform, which holds these
# files beside the kit's technology LEF, the flow's KLayout files and our merged LEF.

export PROCESS = ihp-sg13g2

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/gd8.lef
export TYP_LIB_FILES = $(GD8_ROOT)/lib/gd8_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(GD8_ROOT)/lib/gd8_ss_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(GD8_ROOT)/build/gds/gd8_*.gds))

# Physical cells
# Taps and fills are dont_use in the Liberty, so only tapcell and filler
# placement put them down.
export TAP_CELL_NAME = gd8_tap_1
export DONT_USE_CELLS = gd8_tap_1 gd8_fill_1 gd8_fill_2
export FILL_CELLS = gd8_fill_2 gd8_fill_1
export SKIP_REPAIR_TIE_FANOUT = 1

# Floorplan
export PLACE_SITE = gd8Site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal4

# Routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# Parasitics and layout
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# Supplies
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1

# Resizer
export PLATFORM_TCL = $(PLATFORM_DIR)/resizer.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
