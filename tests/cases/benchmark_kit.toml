# the kit netlists that make bench-generator lays out in build/benchmark, read in place from the kit, judged beside the tap
include = "signoff/gd8.limits.toml"
name = "benchmark_kit"

[library]
cells = [
    "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a22oi_1",
    "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_dlhq_1", "gd8_tap_1",
]
layout = "build/benchmark/{cell}/gds/{cell}.gds"
schematic = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
lef = ["build/benchmark/{cell}/lef/{cell}.lef", "build/benchmark/{cell}/lef/gd8_site.lef"]
tap = "gd8_tap_1"

[[cell]]
name = "gd8_tap_1"
schematic = "cells/gd8_tap_1.spice"
layout = "build/gds/gd8_tap_1.gds"
lef = ["lef/gd8_tap_1.lef", "lef/gd8_site.lef"]
