"""Builds cells from their schematics: GDS in build/gds, LEF in build/lef, a log each in build/log."""

import argparse
import sys
from pathlib import Path

from gd8 import devices, draw, lef, netlist, place, route, tech as techmod, template as templatemod

ROW_CELLS = {
    "gd8_tap_1": ("tap", "CORE WELLTAP"),
    "gd8_fill_1": ("fill", "CORE SPACER"),
    "gd8_fill_2": ("fill", "CORE SPACER"),
}
FILL_SITES = {"gd8_fill_1": 1, "gd8_fill_2": 2}
PLACE_WORK = 20.0
ROUTE_WORK = 10.0
SPREAD_STEPS = 3
SEED = 1


class BuildError(Exception):
    pass


def directions(cell):
    """Ports on a gate only are inputs; ports on a source or drain are outputs."""
    result = {}
    for port in cell.ports:
        if port in netlist.SUPPLIES:
            continue
        on_diffusion = any(port in (d.source, d.drain) for d in cell.devices)
        on_gate = any(port == d.gate for d in cell.devices)
        if not on_diffusion and not on_gate:
            raise BuildError(f"{cell.name}: port {port} is on no device")
        result[port] = "OUTPUT" if on_diffusion else "INPUT"
    return result


def build_cell(name, out, tech, template, cells_dir="cells", route_work=ROUTE_WORK):
    out = Path(out)
    for folder in ("gds", "lef", "log"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds_path = out / "gds" / f"{name}.gds"
    lef_path = out / "lef" / f"{name}.lef"
    for stale in (gds_path, lef_path):
        stale.unlink(missing_ok=True)
    log_lines = []

    def log(text):
        log_lines.append(text)

    try:
        cell = netlist.read(Path(cells_dir) / f"{name}.spice", name)
        kind, cell_class = ROW_CELLS.get(name, ("logic", "CORE"))
        if kind == "tap":
            draw.tap_cell(name, tech, template, gds_path)
            log(f"{name}: tap cell, {template.tap_sites} sites")
        elif kind == "fill":
            draw.fill_cell(name, tech, template, FILL_SITES[name], gds_path)
            log(f"{name}: fill cell, {FILL_SITES[name]} sites")
        else:
            if not cell.devices:
                raise BuildError(f"{name}: a logic cell needs devices")
            columns = netlist.columns(cell, template)
            placement = place.place(columns, cell.ports, tech, template, work_limit=PLACE_WORK, seed=SEED, log=log)
            log(f"place: {len(columns)} columns, width {placement.width * techmod.UNIT_NM / 1000:.2f} um, {placement.status}")
            # spread the columns one Metal2 pitch at a time while the routing finds no layout
            for attempt in range(SPREAD_STEPS + 1):
                wider = place.spread(placement, attempt * template.m2_pitch, template)
                geometry = devices.build(wider, tech, template)
                try:
                    routing = route.route(
                        geometry, tech, template, cell.ports, work_limit=route_work, seed=SEED, log=log
                    )
                    break
                except route.RoutingError as error:
                    if attempt == SPREAD_STEPS:
                        raise
                    log(f"route: {error}; spreading the columns by {attempt + 1} Metal2 pitches")
            if attempt:
                log(f"place: spread to {wider.width * techmod.UNIT_NM / 1000:.2f} um")
            log(
                f"route: {routing.status}, objective {routing.objective:.0f}, "
                f"{routing.rounds} rounds, work {routing.work:.2f}"
            )
            draw.logic_cell(name, tech, template, geometry, routing, cell.ports, gds_path)
        text = lef.macro(gds_path, name, cell.ports, directions(cell), tech, template, cell_class)
        lef.write(lef_path, text)
    finally:
        (out / "log" / f"{name}.log").write_text("\n".join(log_lines) + "\n")
    return log_lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        tech = techmod.load()
        template = templatemod.build(tech)
        lef.write(Path(args.out) / "lef" / "gd8_site.lef", lef.site(template))
        for name in args.cells:
            for line in build_cell(name, args.out, tech, template, args.cells_dir):
                print(line)
    except (techmod.TechError, netlist.NetlistError, place.PlacementError, route.RoutingError,
            lef.LefError, BuildError) as error:
        print(f"gd8.build: {error}; the cell's log is in {args.out}/log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
