"""Figures of the routed block, read from the flow's own files.

pins_without_access comes from the pin access section of the detailed route log,
route_violations from the last violation count of detailed routing in the same log, and
max_tap_distance_um from the final DEF with the cell sizes of the platform's LEF. Each
figure fails when its file or section is missing or a line in it cannot be read.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from gd8 import access, rows as rowsmod, tech as techmod, template as templatemod

DESIGN = "gd8_block"
PLATFORM = "gd8"
TAP = "gd8_tap_1"


class ReportError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: {what} is missing") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: {what} is not text") from None


def section(text, start, end, path):
    first = text.find(start)
    if first < 0:
        raise ReportError(f"{path}: no '{start}'")
    last = text.find(end, first)
    if last < 0:
        raise ReportError(f"{path}: '{start}' has no '{end}'")
    return text[first:last]


# Detailed route log

def pins_without_access(log_text, path="log"):
    """Pins for which OpenROAD's pin access analysis found no access point."""
    body = section(log_text, "Start pin access.", "Complete pin access.", path)
    total = 0
    for key in ("stdCellPinNoAp", "macroNoAp"):
        found = re.findall(rf"^#{key}\s*=\s*(\S+)\s*$", body, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ReportError(f"{path}: pin access section has no single count #{key}")
        total += int(found[0])
    return total


def route_violations(log_text, path="log"):
    """Violations left after the last iteration of detailed routing."""
    body = section(log_text, "Start detail routing.", "Complete detail routing.", path)
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", body, re.M)
    if not counts:
        raise ReportError(f"{path}: detailed routing reports no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"{path}: unreadable violation count '{counts[-1]}'")
    return int(counts[-1])


# Placed cells

def components(def_text, path="DEF"):
    """(name, master, x, y, orientation) of every placed component, in microns."""
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", def_text, re.M)
    if not units:
        raise ReportError(f"{path}: no UNITS DISTANCE MICRONS")
    scale = int(units.group(1))
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not match:
        raise ReportError(f"{path}: no COMPONENTS section")
    statements = [s.strip() for s in match.group(2).split(";") if s.strip()]
    if len(statements) != int(match.group(1)):
        raise ReportError(f"{path}: COMPONENTS says {match.group(1)} and holds {len(statements)}")
    placed = []
    for statement in statements:
        found = re.fullmatch(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(N|S|FN|FS)\b.*",
                             " ".join(statement.split()))
        if not found:
            raise ReportError(f"{path}: unplaced or unreadable component '{statement[:60]}'")
        name, master, x, y, orientation = found.groups()
        placed.append((name, master, int(x) / scale, int(y) / scale, orientation))
    return placed


def macro_sizes(path):
    """(width, height) of every macro of a LEF file, in microns, read as access.py reads it."""
    try:
        cells = access.read_library(path)
    except access.AccessError as error:
        raise ReportError(str(error)) from None
    if not cells:
        raise ReportError(f"{path}: no MACRO")
    return {name: (techmod.to_um(cell.width), techmod.to_um(cell.height)) for name, cell in cells.items()}


def flipped(orientation):
    return orientation in ("FS", "S")


def nearest_bound(box, ties):
    """An upper bound on the distance from any point of the box to its nearest tie.

    For each tie we take the box's farthest corner, and keep the closest tie by that
    measure. The bound is exact for a point box and never below the true figure.
    """
    corners = [(box[0], box[1]), (box[0], box[3]), (box[2], box[1]), (box[2], box[3])]
    return min(max(math.dist(corner, tie) for corner in corners) for tie in ties)


def cell_bound(box, ties, slice_width):
    """nearest_bound over slices of one site, so that a wide cell may lean on two ties."""
    bound, low = 0.0, box[0]
    while low < box[2] - 1e-9:
        high = min(low + slice_width, box[2])
        bound = max(bound, nearest_bound((low, box[1], high, box[3]), ties))
        low = high
    return bound


def tap_distances(placed, sizes, ties, slice_width, tap=TAP):
    """Per well, (bound, instance) for every cell other than a tap.

    ties gives each well's tie centre inside an unflipped tap, (x, y) from its origin.
    Substrate ties serve every row. An NWell tie serves the rows whose VDD rail it
    shares, because the NWell of two rows that meet at VDD is one region.
    """
    tie_points = {"nwell": {}, "substrate": {None: []}}
    cells = []
    for name, master, x, y, orientation in placed:
        if master not in sizes:
            raise ReportError(f"component {name}: master {master} is not in the LEF")
        width, height = sizes[master]
        vdd = round(y if flipped(orientation) else y + height, 3)
        if master != tap:
            cells.append((name, (x, y, x + width, y + height), vdd))
            continue
        for well, (tie_x, tie_y) in ties.items():
            point = (x + tie_x, y + (height - tie_y if flipped(orientation) else tie_y))
            key = vdd if well == "nwell" else None
            tie_points[well].setdefault(key, []).append(point)
    if not cells:
        raise ReportError("the DEF places no cell beside the taps")
    result = {}
    for well in ties:
        bounds = []
        for name, box, vdd in cells:
            points = tie_points[well].get(vdd if well == "nwell" else None, [])
            if not points:
                raise ReportError(f"component {name}: no {tap} ties its {well}")
            bounds.append((ceil_nm(cell_bound(box, points, slice_width)), name))
        result[well] = bounds
    return result


def ceil_nm(value_um):
    """Round up to the nanometre, so that a distance past a limit never rounds onto it."""
    return math.ceil(round(value_um * 1000, 6)) / 1000


def worst(distances):
    """The largest distance, ties broken by instance name."""
    return max(distances, key=lambda item: (item[0], item[1]))


def tap_ties():
    """Tie centres of gd8_tap_1 and the site width, from the row template."""
    template = templatemod.build(techmod.load())
    width = techmod.to_um(template.tap_sites * template.site_width)
    centre = {"substrate": template.ptie, "nwell": template.ntie}
    ties = {well: (width / 2, techmod.to_um(low + high) / 2) for well, (low, high, _) in centre.items()}
    return ties, techmod.to_um(template.site_width)


# Figures

def figures(flow):
    flow = Path(flow)
    base = f"{PLATFORM}/{DESIGN}/base"
    log_path = flow / "logs" / base / "5_2_route.log"
    def_path = flow / "results" / base / "6_final.def"
    lef_path = flow.parent / "platform" / f"{PLATFORM}.lef"
    log_text = read(log_path, "detailed route log")
    placed = components(read(def_path, "final DEF"), def_path)
    sizes = macro_sizes(lef_path)
    ties, site = tap_ties()
    per_well = {well: worst(bounds) for well, bounds in tap_distances(placed, sizes, ties, site).items()}
    distance, instance = worst(per_well.values())
    values = {
        "pins_without_access": pins_without_access(log_text, log_path),
        "route_violations": route_violations(log_text, log_path),
        "max_tap_distance_um": distance,
    }
    notes = [f"farthest from a {well} tie: {name} at {bound:g} um" for well, (bound, name) in sorted(per_well.items())]
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/report.py")
    parser.add_argument("--flow", default="build/block/flow")
    parser.add_argument("--limits", help="judge the figures against this limits file's rows")
    args = parser.parse_args(argv)
    met = True
    try:
        values, notes = figures(args.flow)
        if args.limits:
            lines, met = rowsmod.judge(args.limits, "block", values)
            notes += lines
    except (ReportError, rowsmod.RowError, techmod.TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    for note in notes:
        print(f"# {note}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
