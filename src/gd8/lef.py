"""LEF abstracts written from the drawn GDS: size, site, pins from labelled Metal1, and OBS."""

from pathlib import Path

import klayout.db as kdb

from gd8.netlist import SUPPLIES

SITE_NAME = "gd8Site"
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def number(dbu_value, dbu):
    return f"{dbu_value * dbu:.3f}".rstrip("0").rstrip(".") or "0"


def rects(region):
    result = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"non-rectangular piece {piece} in a pin or obstruction")
            result.append(piece.bbox())
    return sorted(result, key=lambda b: (b.bottom, b.left, b.top, b.right))


def site(template):
    dbu = 0.005
    return (
        HEADER
        + f"\nSITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
        + f"  SIZE {number(template.site_width, dbu)} BY {number(template.row_height, dbu)} ;\n"
        + f"END {SITE_NAME}\n\nEND LIBRARY\n"
    )


def macro(gds_path, cell_name, ports, directions, tech, template, cell_class="CORE"):
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*tech.layer(name))
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))

    metal1 = region("Metal1.drawing")
    metal2 = region("Metal2.drawing")
    pin_shapes = region("Metal1.pin")
    boundary = region("prBoundary.boundary").bbox()
    if boundary.empty():
        raise LefError(f"{gds_path}: {cell_name} has no prBoundary")

    labels = {}
    index = layout.find_layer(*tech.layer("Metal1.text"))
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)

    lines = [
        f"MACRO {cell_name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {number(boundary.width(), dbu)} BY {number(boundary.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    claimed = kdb.Region()
    for port in ports:
        points = labels.get(port)
        if not points:
            raise LefError(f"{gds_path}: pin {port} has no label on Metal1")
        probes = kdb.Region()
        for p in points:
            probes.insert(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        shapes = pin_shapes.merged().interacting(probes) & metal1
        if shapes.is_empty():
            raise LefError(f"{gds_path}: pin {port} label is not on Metal1 pin shapes")
        claimed += shapes
        direction = "INOUT" if port in SUPPLIES else directions.get(port)
        if direction is None:
            raise LefError(f"{cell_name}: no direction for pin {port}")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [
            f"        RECT {number(b.left, dbu)} {number(b.bottom, dbu)} {number(b.right, dbu)} {number(b.top, dbu)} ;"
            for b in rects(shapes)
        ]
        lines += ["    END", f"  END {port}"]
    obstruction = {"Metal1": metal1 - claimed, "Metal2": metal2}
    if any(not r.is_empty() for r in obstruction.values()):
        lines.append("  OBS")
        for layer, shapes in obstruction.items():
            if shapes.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += [
                f"      RECT {number(b.left, dbu)} {number(b.bottom, dbu)} {number(b.right, dbu)} {number(b.top, dbu)} ;"
                for b in rects(shapes)
            ]
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return HEADER + "\n" + "\n".join(lines) + "\n\nEND LIBRARY\n"


def write(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
