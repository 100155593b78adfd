# split column case: the same column with its PMOS finger at 0.77 um and at 0.78 um, drawn
# by tests/test_split_column.py and judged beside the tap
include = "signoff/gd8.limits.toml"
name = "split_column"

[library]
cells = ["split_column_077", "split_column_078", "gd8_tap_1"]
layout = "build/cases/split/gds/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
lef = ["build/cases/split/lef/{cell}.lef", "build/cases/split/lef/gd8_site.lef"]
tap = "gd8_tap_1"

[[cell]]
name = "gd8_tap_1"
schematic = "cells/gd8_tap_1.spice"
