# Well taps
# tapcell puts taps twice the distance apart in inner rows, staggered by the
# distance between neighbouring rows, so 18 um gives the row's 36 um pitch.
cut_rows
tapcell -distance 18 -tapcell_master $::env(TAP_CELL_NAME)
