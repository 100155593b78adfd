"""Assembles the gd8 platform for OpenROAD-flow-scripts in a build folder.

Our platform files come from block/platform. The kit's technology LEF and the flow's
KLayout technology, layer map, RC rules and layer parasitics are copied beside them,
because the flow looks for them under PLATFORM_DIR and none of them belongs in the
repository. row.tcl carries the row template's values for the Tcl scripts.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

from gd8 import tech as techmod, template as templatemod

HERE = Path(__file__).resolve().parent
OURS = ["config.mk", "make_tracks.tcl", "pdn.tcl", "resizer.tcl", "tapcell.tcl"]
FLOW_FILES = ["sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "setRC.tcl", "rcx_patterns.rules"]


class PlatformError(Exception):
    pass


def row_tcl(template):
    values = {
        "gd8_site_width": template.site_width,
        "gd8_row_height": template.row_height,
        "gd8_metal1_pitch": template.m1_pitch,
        "gd8_vertical_offset": template.m2_offset,
        "gd8_rail_width": template.rail_width,
    }
    lines = ["# written by block/make_platform.py from the row template"]
    lines += [f"set {name} {techmod.to_um(value):g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def merged_lef(site_lef, cell_lefs):
    """One LEF with the site first, since SC_LEF is read as a single file."""
    parts = []
    for path in [site_lef] + cell_lefs:
        text = path.read_text()
        if "END LIBRARY" not in text:
            raise PlatformError(f"{path}: LEF has no END LIBRARY")
        body = text[:text.rindex("END LIBRARY")]
        if parts:
            body = "\n".join(line for line in body.splitlines()
                             if not line.startswith(("VERSION", "BUSBITCHARS", "DIVIDERCHAR")))
        parts.append(body.rstrip() + "\n")
    return "\n".join(parts) + "\nEND LIBRARY\n"


def point_at_map(lyt, layer_map):
    """Give the KLayout technology the layer map's absolute path.

    The flow fills in map files only for platforms inside FLOW_HOME, and the relative
    name in the template is then looked up beside the results, where there is none.
    """
    text = lyt.read_text()
    element = f"<map-file>{layer_map.name}</map-file>"
    if text.count(element) != 1:
        raise PlatformError(f"{lyt}: expected one {element}")
    lyt.write_text(text.replace(element, f"<map-file>{layer_map.resolve()}</map-file>"))


def assemble(out, lef_dir, flow_home, tech):
    out.mkdir(parents=True, exist_ok=True)
    for name in OURS:
        shutil.copyfile(HERE / "platform" / name, out / name)
    flow_platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    for name in FLOW_FILES:
        source = flow_platform / name
        if not source.is_file():
            raise PlatformError(f"{source}: flow file is missing; set FLOW_HOME to OpenROAD-flow-scripts' flow folder")
        shutil.copyfile(source, out / name)
    point_at_map(out / "sg13g2.lyt", out / "sg13g2.map")
    shutil.copyfile(tech.lef_file, out / "sg13g2_tech.lef")
    site = lef_dir / "gd8_site.lef"
    cells = sorted(p for p in lef_dir.glob("gd8_*.lef") if p != site)
    if not site.is_file() or not cells:
        raise PlatformError(f"{lef_dir}: the site LEF or the cell LEFs are missing")
    (out / "gd8.lef").write_text(merged_lef(site, cells))
    (out / "row.tcl").write_text(row_tcl(templatemod.build(tech)))
    return [p.stem for p in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/make_platform.py")
    parser.add_argument("--out", default="build/block/platform")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    args = parser.parse_args(argv)
    if not args.flow_home:
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    try:
        cells = assemble(Path(args.out), Path(args.lef), args.flow_home, techmod.load())
    except (PlatformError, techmod.TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"platform: {args.out} with {', '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
