# Power grid of the gd8 row
# Followpins take the drawn rail width, so the PDN adds no Metal1 beside the rails.
# Vertical Metal4 straps join the rails and carry the block's supply pins.
source $::env(PLATFORM_DIR)/row.tcl

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $gd8_rail_width -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width 1.2 -pitch 24.0 -offset 6.0
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
