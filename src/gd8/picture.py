"""PNG of a cell's layout through KLayout's layout view, in the kit's layer colours, with its access points if asked."""

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from gd8 import access, tech as techmod, template as templatemod

# No kit layer uses 255, so the crosses never mix with drawn shapes.
MARKER_LAYER = (255, 0)
MARKER_COLOUR = 0xE0007A
CROSS_ARM_UM = 0.1
CROSS_WIDTH_UM = 0.02


def render(gds, png, width=900, height=1100, marked=False):
    tech = techmod.load()
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.layers_file))
    if marked:
        node = klay.LayerPropertiesNode()
        node.source = f"{MARKER_LAYER[0]}/{MARKER_LAYER[1]}@1"
        node.name = "access points"
        node.fill_color = node.frame_color = MARKER_COLOUR
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def render_access(gds, lef, png):
    """The cell of the GDS with a cross at every access point that its LEF abstract gives."""
    tech = techmod.load()
    template = templatemod.build(tech)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    counts = access.count(access.read_cell(lef, top.name), tech, template)

    # crosses on the marker layer
    shapes = top.shapes(layout.layer(*MARKER_LAYER))
    arm, half = CROSS_ARM_UM, CROSS_WIDTH_UM / 2
    for found in counts.values():
        for x, y in found:
            x, y = techmod.to_um(x), techmod.to_um(y)
            shapes.insert(kdb.DBox(x - arm, y - half, x + arm, y + half))
            shapes.insert(kdb.DBox(x - half, y - arm, x + half, y + arm))

    with tempfile.TemporaryDirectory() as folder:
        marked = Path(folder) / f"{top.name}.gds"
        layout.write(str(marked))
        render(marked, png, marked=True)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.picture")
    parser.add_argument("--access", metavar="LEF", help="mark the access points that this LEF gives the cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if not args.access:
        render(args.gds, args.png)
        return 0
    try:
        counts = render_access(args.gds, args.access, args.png)
    except (access.AccessError, techmod.TechError, RuntimeError) as error:
        print(f"gd8.picture: {error}", file=sys.stderr)
        return 1
    print(", ".join(f"{pin} {len(found)}" for pin, found in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
