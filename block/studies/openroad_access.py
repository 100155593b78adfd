"""OpenROAD's pin access points for gd8_inv_1, one orientation at a time.

Run after make block, once per orientation and setting, as
`openroad -python -no_init -exit block/studies/openroad_access.py R0 [MIN_POINTS]`.
OpenROAD's Python holds one design per process, hence one analysis per run. We keep one gd8_inv_1 of the given orientation in the routed block, delete every
other instance so that it is the only unique instance, and run the detailed router's
pin access analysis on it. Points are printed in the instance's own frame, so for MX a
master point at y shows at 3.36 um - y.
"""

import sys

import odb
from openroad import Design, Tech

ODB = "build/block/flow/results/gd8/gd8_block/base/5_1_grt.odb"
CELL = "gd8_inv_1"


def analyse(orientation, extra):
    # The Tech must outlive the Design, or OpenROAD crashes on reading the database.
    tech = Tech()
    design = Design(tech)
    design.readDb(ODB)
    block = design.getBlock()
    kept = None
    for inst in list(block.getInsts()):
        if kept is None and inst.getMaster().getName() == CELL and inst.getOrient() == orientation:
            kept = inst
        else:
            odb.dbInst_destroy(inst)
    if kept is None:
        sys.exit(f"no {CELL} in orientation {orientation}")
    # The routed database keeps the access points of both orientations, so we clear them
    # and let the analysis find those of the one instance left.
    for index in range(4):
        kept.getMaster().clearPinAccess(index)
    design.evalTclString("set_routing_layers -signal Metal2-Metal5")
    design.evalTclString(f"pin_access {extra}".strip())
    x0, y0 = kept.getLocation()
    points = {}
    for access in block.getAccessPoints():
        pin = access.getMPin()
        if pin is None:
            continue
        x, y = access.getPoint()
        points.setdefault(pin.getMTerm().getName(), []).append((x, y))
    return x0, y0, points, tech


orientation = sys.argv[1] if len(sys.argv) > 1 else "R0"
extra = f"-min_access_points {sys.argv[2]}" if len(sys.argv) > 2 else ""
x0, y0, points, tech = analyse(orientation, extra)
for pin, found in sorted(points.items()):
    found = sorted(set(found))
    print(f"{orientation} {extra or 'default'} {pin} {len(found)}: "
          + " ".join(f"({x / 1000:g},{y / 1000:g})" for x, y in found))
