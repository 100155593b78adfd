# generator fixture, judged beside the tap from the layout that make bench-generator leaves
include = "signoff/gd8.limits.toml"
name = "wide_long_channel_stack"

[library]
cells = ["wide_long_channel_stack", "gd8_tap_1"]
layout = "build/benchmark/{cell}/gds/{cell}.gds"
schematic = "tests/fixtures/{cell}.spice"
lef = ["build/benchmark/{cell}/lef/{cell}.lef", "build/benchmark/{cell}/lef/gd8_site.lef"]
tap = "gd8_tap_1"

[[cell]]
name = "gd8_tap_1"
schematic = "cells/gd8_tap_1.spice"
layout = "build/gds/gd8_tap_1.gds"
lef = ["lef/gd8_tap_1.lef", "lef/gd8_site.lef"]
