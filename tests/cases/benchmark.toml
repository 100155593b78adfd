# generator benchmark layouts that make bench-generator leaves in build/benchmark, judged beside the tap
include = "signoff/gd8.limits.toml"
name = "benchmark"

[library]
cells = [
    "gd8_cross_2", "four_stack_inverter", "long_channel_oai", "or3_stacked", "six_stack_nand",
    "mixed_series_twelve", "wide_long_channel_stack", "wide_pullup_long_channel",
    "five_stack_pullup_buffered", "mixed_stack_buffered", "long_channel_aoi_buffered", "five_stack_nand",
    "four_stack_nand", "gd8_tap_1",
]
layout = "build/benchmark/{cell}/gds/{cell}.gds"
schematic = "tests/fixtures/{cell}.spice"
lef = ["build/benchmark/{cell}/lef/{cell}.lef", "build/benchmark/{cell}/lef/gd8_site.lef"]
tap = "gd8_tap_1"

[[cell]]
name = "gd8_cross_2"
schematic = "tests/cases/gd8_cross_2.spice"

[[cell]]
name = "gd8_tap_1"
schematic = "cells/gd8_tap_1.spice"
layout = "build/gds/gd8_tap_1.gds"
lef = ["lef/gd8_tap_1.lef", "lef/gd8_site.lef"]
