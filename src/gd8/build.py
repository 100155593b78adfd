"""Builds cells from their schematics: GDS in build/gds, LEF in build/lef, a log each in build/log."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gd8 import devices, draw, lef, netlist, place, route, tech as techmod, template as templatemod

ROW_CELLS = {
    "gd8_tap_1": ("tap", "CORE WELLTAP"),
    "gd8_fill_1": ("fill", "CORE SPACER"),
    "gd8_fill_2": ("fill", "CORE SPACER"),
}
FILL_SITES = {"gd8_fill_1": 1, "gd8_fill_2": 2}
PLACE_WORK = 10.0
SPREAD_STEPS = 4
SPLIT_SPREAD_STEPS = 1
SEED = 1

# The widest cell the generator lays out. A device whose fingers alone need more is
# refused before placement, which would otherwise search for minutes.
MAX_SITES = 128

# Solver work, in CP-SAT's deterministic units, that one cell may spend on placement and
# routing together. CI builds each cell on one core of two, so the budgets of the cells
# built there must add up to less than the build stage can hold.
WORK_BUDGET = 120.0


class BuildError(Exception):
    pass


def directions(cell):
    """Ports on a gate only are inputs and ports on a source or drain outputs, unless *.PININFO says otherwise."""
    result = {}
    for port in cell.ports:
        if port in netlist.SUPPLIES:
            continue
        if port in cell.directions:
            result[port] = cell.directions[port]
            continue
        on_diffusion = any(port in (d.source, d.drain) for d in cell.devices)
        on_gate = any(port == d.gate for d in cell.devices)
        if not on_diffusion and not on_gate:
            raise BuildError(f"{cell.name}: port {port} is on no device")
        result[port] = "OUTPUT" if on_diffusion else "INPUT"
    return result


def build_cell(name, out, tech, template, cells_dir="cells", budget=WORK_BUDGET, schematic=None, progress=None):
    out = Path(out)
    for folder in ("gds", "lef", "log"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds_path = out / "gds" / f"{name}.gds"
    lef_path = out / "lef" / f"{name}.lef"
    for stale in (gds_path, lef_path):
        stale.unlink(missing_ok=True)
    log_lines = []
    spent = 0.0
    log_path = out / "log" / f"{name}.log"
    log_path.write_text("")

    # Each line goes to the log as it comes, so that a build stopped midway still leaves one.
    def log(text):
        log_lines.append(text)
        with log_path.open("a") as stream:
            stream.write(text + "\n")
        if progress is not None:
            progress(f"{name}: {text}")

    def left(stage):
        if spent >= budget:
            raise BuildError(f"{name}: work {spent:.2f} is past the budget of {budget:g} units before {stage}")
        return budget - spent

    try:
        cell = netlist.read(schematic or Path(cells_dir) / f"{name}.spice", name)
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
            refuse_wide_devices(name, cell, tech, template)
            bound = place.width_bound(columns, cell.ports, tech, template)
            bound_sites = -(-bound // template.site_width)
            log(f"place: width bound {bound_sites * template.site_width * techmod.UNIT_NM / 1000:.2f} um, {bound_sites} sites")
            # A placement with split columns is narrower but leaves less room between the
            # diffusions, so where it does not route after one spread, the ordinary one is tried.
            for split in (True, False):
                placement = place.place(columns, cell.ports, tech, template,
                                        work_limit=min(PLACE_WORK, left("placement")), seed=SEED, log=log, split=split)
                spent += placement.work
                log(f"place: {len(placement.columns)} columns, width "
                    f"{placement.width * techmod.UNIT_NM / 1000:.2f} um, {placement.status}")
                splits = any(p.column.split for p in placement.columns)
                steps = SPLIT_SPREAD_STEPS if splits else SPREAD_STEPS
                # the split placement may spend half of what is left, so that the ordinary one has the rest
                share = spent + left("routing") / 2 if splits else budget

                # Where routing finds nothing, the gaps around its faults open one Metal2 pitch at
                # a time, or all gaps where it cannot say where the faults are.
                wider = placement
                routing = None
                for attempt in range(steps + 1):
                    geometry = devices.build(wider, tech, template)
                    try:
                        routing = route.route(
                            geometry, tech, template, cell.ports, work_limit=min(left("routing"), share - spent),
                            seed=SEED, log=log
                        )
                        spent += routing.work
                        break
                    except route.RoutingError as error:
                        spent += error.work
                        if attempt == steps or (splits and spent >= share):
                            if not splits:
                                raise
                            log(f"route: {error}; placing again without split columns")
                            break
                        opened = place.spread(wider, template.m2_pitch, template, error.spans)
                        if opened.width == wider.width and error.spans is not None:
                            opened = place.spread(wider, template.m2_pitch, template)
                        wider = opened
                        where = "around the faults" if error.spans else "everywhere"
                        log(f"route: {error}; opening the columns by a Metal2 pitch {where}")
                if routing is not None:
                    break
            if attempt:
                log(f"place: spread to {wider.width * techmod.UNIT_NM / 1000:.2f} um")
            log(
                f"route: {routing.status}, objective {routing.objective:.0f}, "
                f"{routing.rounds} rounds, work {routing.work:.2f}"
            )
            draw.logic_cell(name, tech, template, geometry, routing, cell.ports, gds_path)
        text = lef.macro(gds_path, name, cell.ports, directions(cell), tech, template, cell_class)
        lef.write(lef_path, text)
        if kind == "logic":
            log(f"build: {name}, width {wider.width * techmod.UNIT_NM / 1000:.2f} um against the bound of "
                f"{bound_sites * template.site_width * techmod.UNIT_NM / 1000:.2f} um")
        log(f"build: {name}, work {spent:.2f} of {budget:g} units")
    except BaseException as error:
        log(f"build: failed, {error}")
        for stale in (gds_path, lef_path):
            stale.unlink(missing_ok=True)
        raise
    return log_lines, spent


def refuse_wide_devices(name, cell, tech, template):
    """Fails on a device whose fingers, at their least pitch, are wider than the widest cell."""
    limit = MAX_SITES * template.site_width
    for device in cell.devices:
        widest = template.nmos_max_width if device.kind == "n" else template.pmos_max_width
        fingers = len(netlist.fold(device, widest, template.contacted_width))
        if fingers < 2:
            continue
        pitch = place.finger_pitch(device, tech, template)
        if fingers * pitch > limit:
            um = techmod.UNIT_NM / 1000
            raise BuildError(
                f"{name}: {device.name} folds into {fingers} fingers, at least {fingers * pitch * um:.2f} um, "
                f"wider than the widest cell of {MAX_SITES} sites ({limit * um:.2f} um)"
            )


def build_one(name, out, cells_dir, schematic=None):
    """One cell in a worker process, with its own kit and template."""
    tech = techmod.load()
    template = templatemod.build(tech)
    try:
        lines, spent = build_cell(name, out, tech, template, cells_dir, schematic=schematic,
                                  progress=lambda text: print(text, flush=True))
    except ERRORS as error:
        return name, None, 0.0, str(error)
    return name, lines, spent, None


ERRORS = (techmod.TechError, netlist.NetlistError, place.PlacementError, route.RoutingError, lef.LefError, BuildError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--netlist", help="a SPICE file holding the cells' subcircuits, read in place of the cells folder")
    parser.add_argument("--jobs", type=int, default=1, help="cells built at once, one worker each")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        tech = techmod.load()
        template = templatemod.build(tech)
        lef.write(Path(args.out) / "lef" / "gd8_site.lef", lef.site(template))
    except (techmod.TechError, lef.LefError) as error:
        print(f"gd8.build: {error}", file=sys.stderr)
        return 1

    # cells in parallel, reported in the order given
    jobs = max(1, min(args.jobs, len(args.cells)))
    if jobs == 1:
        results = [build_one(name, args.out, args.cells_dir, args.netlist) for name in args.cells]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(build_one, args.cells, [args.out] * len(args.cells),
                                    [args.cells_dir] * len(args.cells), [args.netlist] * len(args.cells)))
    failed = 0
    total = 0.0
    for name, lines, spent, error in results:
        if error is not None:
            failed += 1
            print(f"gd8.build: {error}; the cell's log is in {args.out}/log", file=sys.stderr)
            continue
        total += spent
    print(f"build: {len(results) - failed} of {len(results)} cells, summed work {total:.2f} units")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
