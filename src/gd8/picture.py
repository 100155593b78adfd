"""PNG of a cell's layout through KLayout's layout view, in the kit's layer colours."""

import argparse
import sys

import klayout.lay as klay

from gd8 import tech as techmod


def render(gds, png, width=900, height=1100):
    tech = techmod.load()
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.layers_file))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    render(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
