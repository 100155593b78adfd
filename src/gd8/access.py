"""Reachable Metal2 access points of every signal pin of a cell, read from its LEF.

A point lies on a Metal2 track and a Metal1 track (y = 0.42 k strictly inside the cell),
and is reachable when a Via1 with the kit's Metal1 enclosure fits inside the pin's Metal1
clear of other Via1 cuts by V1.b, and a minimum-area Metal2 stripe from it to a Via2 on a
Metal3 track keeps M2.b from all other Metal2 of the cell. Each library is counted on its
own row's Metal2 tracks: ours at x = 0.24 + 0.48 k, and the kit's at the technology LEF's
Metal2 offset, x = 0.48 k, where the kit's pins are drawn. The kit's cells are read in
place from its LEF, with their own 3.78 um height. All lengths are in 5 nm units.
"""

import argparse
import csv
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from gd8 import rows as rowsmod, tech as techmod, template as templatemod

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")
SUPPLY_USES = ("POWER", "GROUND")
FIELDS = ("library", "cell", "pin", "direction", "points")


@dataclass(frozen=True)
class Rules:
    via: int
    m1_side: int
    m1_end: int
    m2_side: int
    m2_end: int
    via2: int
    via2_side: int
    via2_end: int
    m2_width: int
    m2_space: int
    m2_area: int
    via_space: int
    m3_pitch: int
    m3_offset: int
    height: int


def rules(tech, template):
    m2_side, m2_end = tech.enclosure("Via1", "above")
    metal3 = tech.metal("Metal3")
    return Rules(
        via=tech.rule("V1.a") // 2,
        m1_side=tech.rule("V1.c"),
        m1_end=tech.rule("V1.c1"),
        m2_side=m2_side,
        m2_end=m2_end,
        via2=tech.rule("V2.a") // 2,
        via2_side=tech.rule("V2.c"),
        via2_end=tech.rule("V2.c1"),
        m2_width=tech.rule("M2.a"),
        m2_space=tech.rule("M2.b"),
        m2_area=tech.area("M2.d"),
        via_space=tech.rule("V1.b"),
        m3_pitch=metal3.pitch,
        m3_offset=metal3.offset,
        height=template.row_height,
    )


def gap(a, b):
    """Squared gap between two rectangles, or -1 where they overlap or touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx <= 0 and dy <= 0:
        return -1
    return max(dx, 0) ** 2 + max(dy, 0) ** 2


def clear(rect, others, spacing):
    return all(0 <= gap(rect, other) and gap(rect, other) >= spacing**2 for other in others)


def cut(x, y, rules):
    return (x - rules.via, y - rules.via, x + rules.via, y + rules.via)


def landings(x, y, rules):
    """The Metal1 that a Via1 needs, with its end enclosure along x and along y."""
    side = rules.via + rules.m1_side
    end = rules.via + rules.m1_end
    return [(x - end, y - side, x + end, y + side), (x - side, y - end, x + side, y + end)]


def stripes(x, y, rules):
    """Metal2 stripes on the track at x that cover the Via1 at y and a Via2 on a Metal3 track."""
    half = max(rules.m2_width, 2 * (rules.via + rules.m2_side), 2 * (rules.via2 + rules.via2_side)) // 2
    length = -(-rules.m2_area // (2 * half))
    via_low, via_high = y - rules.via - rules.m2_end, y + rules.via + rules.m2_end
    nearest = (y - rules.m3_offset) // rules.m3_pitch
    result = []
    for step in (0, 1, -1):
        y3 = rules.m3_offset + (nearest + step) * rules.m3_pitch
        if step == 0 and y3 != y:
            continue
        low = min(via_low, y3 - rules.via2 - rules.via2_end)
        high = max(via_high, y3 + rules.via2 + rules.via2_end)
        short = max(0, length - (high - low))
        for below in (short // 2, 0, short):
            box = (x - half, low - below, x + half, high + short - below)
            if box[1] >= 0 and box[3] <= rules.height and box not in result:
                result.append(box)
    return result


def region(rects):
    result = kdb.Region()
    for rect in rects:
        result.insert(kdb.Box(*rect))
    return result.merged()


def sites(metal1, xs, ys, rules):
    """Points where a Via1 with its Metal1 enclosure lies inside the pin's Metal1."""
    pin = region(metal1)
    result = []
    for x in xs:
        for y in ys:
            for landing in landings(x, y, rules):
                if (region([landing]) - pin).is_empty():
                    result.append((x, y))
                    break
    return result


def points(metal1, xs, ys, other_metal2, other_vias, rules):
    """Reachable access points of one pin.

    metal1 holds the pin's Metal1, other_metal2 every Metal2 shape of other nets, and
    other_vias every Via1 cut that does not sit on the point itself.
    """
    result = []
    for x, y in sites(metal1, xs, ys, rules):
        via = cut(x, y, rules)
        if not clear(via, [v for v in other_vias if v != via], rules.via_space):
            continue
        if any(clear(stripe, other_metal2, rules.m2_space) for stripe in stripes(x, y, rules)):
            result.append((x, y))
    return result


# LEF macros

class AccessError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict

    @property
    def signal(self):
        return self.use not in SUPPLY_USES


@dataclass
class Cell:
    name: str
    width: int
    height: int
    pins: dict
    obstructions: dict


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WORD = re.compile(r'"[^"]*"|#.*|\S+')
ANTENNA = {
    "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNADIFFAREA",
    "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR",
}
DIRECTIONS = {"INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}


class Reader:
    """LEF words with their line numbers; a # outside quotes starts a comment."""

    def __init__(self, path, text):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in WORD.findall(line):
                if word.startswith("#"):
                    break
                self.words.append((word, number))
        self.index = 0
        self.line = 0

    def done(self):
        return self.index >= len(self.words)

    def fail(self, message):
        raise AccessError(f"{self.path}:{self.line}: {message}")

    def next(self, inside):
        if self.done():
            raise AccessError(f"{self.path}: the file ends inside {inside}")
        word, self.line = self.words[self.index]
        self.index += 1
        return word

    def statement(self, inside):
        """The words up to the closing semicolon; errors name the line where they start."""
        start = self.line
        result = []
        while (word := self.next(inside)) != ";":
            result.append(word)
        self.line = start
        return result

    def close(self, name, inside):
        closing = self.next(inside)
        if closing != name:
            self.fail(f"END {closing} does not close {inside}")

    def length(self, word):
        if not NUMBER.fullmatch(word):
            self.fail(f"{word!r} is not a number")
        try:
            return techmod.to_units(float(word), f"{self.path}:{self.line}")
        except techmod.TechError as error:
            raise AccessError(str(error)) from None

    def skip(self, name, inside):
        """A block whose statements we do not need, up to END name."""
        while (word := self.next(inside)) != "END":
            if word != ";":
                self.statement(inside)
        self.close(name, inside)


def boxes(numbers, reader):
    corners = [kdb.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]
    polygon = kdb.Polygon(corners)
    if polygon.is_box():
        box = polygon.bbox()
        return [(box.left, box.bottom, box.right, box.top)]
    result = []
    for merged in kdb.Region(polygon).merged().each():
        for piece in merged.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                reader.fail("POLYGON has an edge that is neither horizontal nor vertical")
            box = piece.bbox()
            result.append((box.left, box.bottom, box.right, box.top))
    if not result:
        reader.fail("POLYGON encloses no area")
    return result


def read_shapes(reader, inside, shapes):
    layer = None
    while (keyword := reader.next(inside)) != "END":
        values = reader.statement(inside)
        if keyword == "LAYER":
            if len(values) != 1:
                reader.fail(f"LAYER takes one name in {inside}, not {' '.join(values)!r}")
            layer = values[0]
            shapes.setdefault(layer, [])
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                reader.fail(f"{keyword} before any LAYER in {inside}")
            if keyword == "RECT" and len(values) != 4:
                reader.fail(f"RECT takes 4 values, not {len(values)}")
            if keyword == "POLYGON" and (len(values) < 6 or len(values) % 2):
                reader.fail(f"POLYGON takes at least 3 points as pairs, not {len(values)} values")
            numbers = [reader.length(value) for value in values]
            if keyword == "RECT":
                x1, y1, x2, y2 = numbers
                if x1 == x2 or y1 == y2:
                    reader.fail("RECT encloses no area")
                shapes[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            else:
                shapes[layer] += boxes(numbers, reader)
        else:
            reader.fail(f"unknown statement {keyword} in {inside}")


def read_pin(reader, cell):
    name = reader.next(f"a PIN of MACRO {cell}")
    inside = f"PIN {name} of MACRO {cell}"
    direction, use, shapes = None, "SIGNAL", {}
    while (keyword := reader.next(inside)) != "END":
        if keyword == "PORT":
            read_shapes(reader, f"a PORT of {inside}", shapes)
            continue
        values = reader.statement(inside)
        if keyword == "DIRECTION":
            direction = " ".join(values)
            if direction not in DIRECTIONS:
                reader.fail(f"unknown DIRECTION {direction!r} in {inside}")
        elif keyword == "USE":
            use = " ".join(values)
            if use not in USES:
                reader.fail(f"unknown USE {use!r} in {inside}")
        elif keyword not in ANTENNA and keyword not in ("SHAPE", "NETEXPR"):
            reader.fail(f"unknown statement {keyword} in {inside}")
    reader.close(name, inside)
    if direction is None:
        reader.fail(f"{inside} has no DIRECTION")
    if not any(shapes.values()):
        reader.fail(f"{inside} has no PORT shapes")
    return Pin(name, direction, use, shapes)


def read_macro(reader):
    name = reader.next("a MACRO")
    inside = f"MACRO {name}"
    size, pins, obstructions = None, {}, {}
    while (keyword := reader.next(inside)) != "END":
        if keyword == "PIN":
            pin = read_pin(reader, name)
            if pin.name in pins:
                reader.fail(f"PIN {pin.name} appears twice in {inside}")
            pins[pin.name] = pin
            continue
        if keyword == "OBS":
            read_shapes(reader, f"the OBS of {inside}", obstructions)
            continue
        values = reader.statement(inside)
        if keyword == "SIZE":
            if len(values) != 3 or values[1] != "BY":
                reader.fail(f"SIZE takes 'width BY height', not {' '.join(values)!r}")
            size = (reader.length(values[0]), reader.length(values[2]))
        elif keyword == "ORIGIN":
            if len(values) != 2:
                reader.fail(f"ORIGIN takes 2 values, not {len(values)}")

            # Shapes are taken as drawn, so an ORIGIN that shifts them is refused.
            if any(reader.length(value) for value in values):
                reader.fail(f"ORIGIN {' '.join(values)} in {inside} is not 0 0")
        elif keyword not in ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY"):
            reader.fail(f"unknown statement {keyword} in {inside}")
    reader.close(name, inside)
    if size is None:
        reader.fail(f"{inside} has no SIZE")
    return Cell(name, size[0], size[1], pins, obstructions)


def read_library(path):
    """Every MACRO of a LEF file by name."""
    return read_lef(path)[0]


def read_lef(path):
    """(macros by name, names of the SITEs) of a LEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AccessError(f"{path}: LEF file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"{path}: LEF file cannot be read ({error})") from None
    reader = Reader(path, text)
    cells, sites = {}, []
    while not reader.done():
        keyword = reader.next("the library")
        if keyword == "MACRO":
            cell = read_macro(reader)
            if cell.name in cells:
                reader.fail(f"MACRO {cell.name} appears twice")
            cells[cell.name] = cell
        elif keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            reader.statement(keyword)
        elif keyword == "PROPERTYDEFINITIONS":
            reader.skip(keyword, keyword)
        elif keyword == "SITE":
            name = reader.next("a SITE")
            reader.skip(name, f"SITE {name}")
            sites.append(name)
        elif keyword == "END":
            reader.close("LIBRARY", "the library")
            break
        else:
            reader.fail(f"unknown statement {keyword}")
    return cells, sites


def read_cell(path, name):
    cells = read_library(path)
    if name not in cells:
        raise AccessError(f"{path}: no MACRO {name}")
    return cells[name]


# counting

def tracks(cell, template, offset=None):
    """Metal2 and Metal1 tracks inside the cell; offset moves the Metal2 tracks off the row's."""
    offset = template.m2_offset if offset is None else offset
    xs = list(range(offset, cell.width + 1, template.m2_pitch))
    ys = list(range(template.m1_pitch, cell.height, template.m1_pitch))
    return xs, ys


def count(cell, tech, template, offset=None):
    """Reachable access points of every signal pin of a cell, by pin name."""
    cell_rules = replace(rules(tech, template), height=cell.height)
    xs, ys = tracks(cell, template, offset)
    vias = [rect for pin in cell.pins.values() for rect in pin.shapes.get("Via1", [])]
    vias += cell.obstructions.get("Via1", [])
    result = {}
    for pin in cell.pins.values():
        if not pin.signal:
            continue
        others = [rect for other in cell.pins.values() if other is not pin for rect in other.shapes.get("Metal2", [])]
        others += cell.obstructions.get("Metal2", [])
        result[pin.name] = points(pin.shapes.get("Metal1", []), xs, ys, others, vias, cell_rules)
    return result


def worst(counts):
    """(cell, pin, number of points) of the pin with the fewest points; counts is {cell: {pin: points}}.

    Ties go to the first cell name, then the first pin name, so that the pick does not
    depend on the order in which the cells were read.
    """
    pins = [(len(found), cell, pin) for cell, per_pin in counts.items() for pin, found in per_pin.items()]
    if not pins:
        raise AccessError(f"no signal pin in {', '.join(sorted(counts)) or 'an empty library'}")
    number, cell, pin = min(pins)
    return cell, pin, number


# command line

def library_cells(paths):
    """Every MACRO of our LEF files; a file without one must be the site's."""
    cells = {}
    for path in paths:
        found, sites = read_lef(path)
        if not found:
            if sites:
                continue
            raise AccessError(f"{path}: neither a MACRO nor a SITE in the file")
        for name, cell in found.items():
            if not name.startswith("gd8_"):
                raise AccessError(f"{path}: MACRO {name} is not a gd8 cell")
            if name in cells:
                raise AccessError(f"{path}: MACRO {name} is also in another file")
            cells[name] = cell
    return cells


def rows(cells, library, tech, template, offset=None):
    result = []
    for name in sorted(cells):
        cell = cells[name]
        for pin, found in sorted(count(cell, tech, template, offset).items()):
            result.append({"library": library, "cell": name, "pin": pin,
                           "direction": cell.pins[pin].direction, "points": len(found)})
    return result


def write_csv(out, paths, tech, template):
    table = rows(library_cells(paths), "gd8", tech, template)
    kit = tech.root / KIT_LEF
    kit_offset = tech.metal("Metal2").offset
    table += rows({name: read_cell(kit, name) for name in KIT_CELLS}, "sg13g2", tech, template, kit_offset)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write("# written by python -m gd8.access\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    return table


def bench(paths, tech, template):
    """The figure and the pin behind it: ({"min_points": n}, "cell pin")."""
    counts = {name: count(cell, tech, template) for name, cell in library_cells(paths).items()}
    cell, pin, number = worst(counts)
    return {"min_points": number}, f"{cell} {pin}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.access")
    use = parser.add_mutually_exclusive_group(required=True)
    use.add_argument("--csv", metavar="OUT", help="write every signal pin's count, with the kit's cells")
    use.add_argument("--bench", action="store_true", help="print the worst gd8 signal pin's count")
    parser.add_argument("--limits", help="judge the bench's figure against this limits file's rows")
    parser.add_argument("lef", nargs="+", help="gd8 LEF files")
    args = parser.parse_args(argv)
    met = True
    try:
        tech = techmod.load()
        template = templatemod.build(tech)
        if args.csv:
            write_csv(args.csv, args.lef, tech, template)
        else:
            figures, pin = bench(args.lef, tech, template)
            print(f"min_points = {figures['min_points']}")
            print(f"# worst signal pin: {pin}")
            if args.limits:
                lines, met = rowsmod.judge(args.limits, "access", figures)
                print("\n".join(f"# {line}" for line in lines))
    except (AccessError, techmod.TechError, rowsmod.RowError) as error:
        print(f"gd8.access: {error}", file=sys.stderr)
        return 1
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
