# Routing tracks of the gd8 row
# Metal2 and Metal4 sit half a site in, so that no vertical track lies on a cell edge.
# The row values come from the template through row.tcl.
source $::env(PLATFORM_DIR)/row.tcl

make_tracks Metal1 -x_offset $gd8_vertical_offset -x_pitch $gd8_site_width -y_offset 0 -y_pitch $gd8_metal1_pitch
make_tracks Metal2 -x_offset $gd8_vertical_offset -x_pitch $gd8_site_width -y_offset 0 -y_pitch $gd8_metal1_pitch
make_tracks Metal3 -x_offset $gd8_vertical_offset -x_pitch $gd8_site_width -y_offset 0 -y_pitch $gd8_metal1_pitch
make_tracks Metal4 -x_offset $gd8_vertical_offset -x_pitch $gd8_site_width -y_offset 0 -y_pitch $gd8_metal1_pitch
make_tracks Metal5 -x_offset $gd8_vertical_offset -x_pitch $gd8_site_width -y_offset 0 -y_pitch $gd8_metal1_pitch
