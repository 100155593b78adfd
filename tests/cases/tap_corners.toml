# abutment case: the row cells beside three generator cases, a library wide enough that
# the sample places taps of two rows corner to corner across their VDD rail
include = "signoff/gd8.limits.toml"
name = "tap_corners"

[library]
cells = ["gd8_inv_1", "gd8_tap_1", "gd8_fill_1", "gd8_fill_2", "inv_2", "inv_4", "buf_4"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/{cell}.lef", "lef/gd8_site.lef"]
tap = "gd8_tap_1"

[[cell]]
name = "inv_2"
layout = "build/cases/gds/inv_2.gds"
schematic = "tests/cases/inv_2.spice"
lef = ["build/cases/lef/inv_2.lef", "build/cases/lef/gd8_site.lef"]

[[cell]]
name = "inv_4"
layout = "build/cases/gds/inv_4.gds"
schematic = "tests/cases/inv_4.spice"
lef = ["build/cases/lef/inv_4.lef", "build/cases/lef/gd8_site.lef"]

[[cell]]
name = "buf_4"
layout = "build/cases/gds/buf_4.gds"
schematic = "tests/cases/buf_4.spice"
lef = ["build/cases/lef/buf_4.lef", "build/cases/lef/gd8_site.lef"]
