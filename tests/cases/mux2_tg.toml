# generator case: a transmission-gate 2:1 mux with an inverted output, judged beside the tap
include = "signoff/gd8.limits.toml"
name = "mux2_tg"

[library]
cells = ["mux2_tg", "gd8_tap_1"]
layout = "build/cases/gds/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
lef = ["build/cases/lef/{cell}.lef", "build/cases/lef/gd8_site.lef"]
tap = "gd8_tap_1"

[[cell]]
name = "gd8_tap_1"
schematic = "cells/gd8_tap_1.spice"
layout = "build/gds/gd8_tap_1.gds"
lef = ["lef/gd8_tap_1.lef", "lef/gd8_site.lef"]
