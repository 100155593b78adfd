"""The routing grid of a cell: every piece of Metal1, Metal2, via and gate contact that a net may take.

The grid has Metal1 nodes at every column of interest (contacts, gate contacts, Metal2
tracks) on the seven Metal1 tracks, Metal1 edges along tracks and up contact and Metal2
columns, Via1 and Metal2 on the Metal2 tracks, Via1 landings where a pin may be reached,
and a choice of poly contacts per gate. Each element carries its drawn shapes. Two
elements that touch, or sit closer than a spacing rule, never carry two nets; within one
net, such a pair needs an element that fills the gap.
"""

from dataclasses import dataclass, field

from gd8 import access
from gd8.netlist import SUPPLIES

# Spacing rule of each layer that the router draws; the key is the rule's name in the kit
SPACING_RULES = {
    "Metal1": "M1.b",
    "Metal2": "M2.b",
    "Via1": "V1.b",
    "GatPoly": "Gat.b",
    "Cont": "Cnt.b",
}
AREA_RULES = {"Metal1": "M1.d", "Metal2": "M2.d"}
CUT_LAYERS = {"Cont": "CntB.a1", "Via1": "V1.a"}

VIA_COST = 150
METAL2_FACTOR = 3
# Horizontal Metal2 costs more than vertical, so that it is taken only where it buys room
ACROSS_FACTOR = 5
OFFSET_PAD_COST = 5
LAND_COST = 20

# Metal1 tracks on which a pin may be reached from Metal2
ACCESS_TRACKS = range(2, 7)


@dataclass
class Element:
    key: tuple
    kind: str
    shapes: dict
    ends: tuple = ()
    cost: int = 0
    net: str = None
    access: bool = False
    column: int = None


@dataclass
class Routing:
    used: list
    fixed: list
    status: str
    work: float
    rounds: int
    objective: float


def rect_gap(a, b):
    """Squared Euclidean gap between two rectangles, and whether they overlap or abut along an edge."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return 0, True
    if (dx == 0 and dy < 0) or (dy == 0 and dx < 0):
        return 0, True
    return max(dx, 0) ** 2 + max(dy, 0) ** 2, False


def gap_box(a, b):
    """The box between two rectangles, where a filling shape would have to go."""
    def span(a0, a1, b0, b1):
        low, high = min(a1, b1), max(a0, b0)
        if low <= high:
            return low, high
        return max(a0, b0), min(a1, b1)

    x0, x1 = span(a[0], a[2], b[0], b[2])
    y0, y1 = span(a[1], a[3], b[1], b[3])
    return (x0, y0, x1, y1)


def covers(rect, box):
    return rect[0] <= box[0] and rect[2] >= box[2] and rect[1] <= box[1] and rect[3] >= box[3]


def relation(first, second, spacing):
    """'touch' when the two may merge into one net, or ('apart', layer, gap boxes), or None."""
    touching = False
    apart = None
    for layer, rects in first.shapes.items():
        other = second.shapes.get(layer)
        if not other:
            continue
        limit = spacing.get(layer, 0) ** 2
        for a in rects:
            for b in other:
                gap, touch = rect_gap(a, b)
                if touch:
                    touching = True
                elif gap < limit:
                    # a gap that another shape of the pair fills is no gap
                    box = gap_box(a, b)
                    if any(covers(r, box) for r in rects + other):
                        continue
                    apart = apart or (layer, [])
                    if layer == apart[0]:
                        apart[1].append(box)
    if apart:
        return ("apart",) + apart
    return ("touch",) if touching else None


class Grid:
    def __init__(self, geometry, tech, template, ports):
        self.geometry = geometry
        self.tech = tech
        self.template = template
        self.ports = ports
        self.width = geometry.width
        self.elements = []
        self.by_key = {}
        self.spacing = {layer: tech.rule(rule) for layer, rule in SPACING_RULES.items()}
        self.build()

    def add(self, element):
        if element.key in self.by_key:
            return self.by_key[element.key]
        self.by_key[element.key] = element
        self.elements.append(element)
        return element

    def build(self):
        t = self.template
        tech = self.tech
        wire = tech.rule("M1.a") // 2
        via = tech.rule("V1.a") // 2
        via_m1_side = via + tech.rule("V1.c")
        via_m1_end = via + tech.rule("V1.c1")
        # The rule deck's value table has no M2.c1; the technology LEF's Via1 enclosure carries it
        m2_side, m2_end = tech.enclosure("Via1", "above")
        via_m2_side = via + m2_side
        via_m2_end = via + m2_end
        m2_wire = tech.rule("M2.a") // 2
        if 2 * via_m2_side < tech.rule("M2.a"):
            via_m2_side = m2_wire
        pad_m1 = t.contact // 2 + tech.rule("M1.c1")
        contact = t.contact // 2
        rail = t.rail_width // 2
        low_x = t.m1_margin + wire
        high_x = self.width - t.m1_margin - wire

        # fixed shapes
        for net, y in (("VSS", 0), ("VDD", t.row_height)):
            self.add(Element(key=("rail", net), kind="rail", net=net,
                             shapes={"Metal1": [(0, y - rail, self.width, y + rail)]}))
        for i, strip in enumerate(self.geometry.strips):
            self.add(Element(key=("strip", i), kind="strip", net=strip.net,
                             shapes={"Metal1": strip.rects, "Cont": strip.contacts}))
        for gate in self.geometry.gates:
            half = gate.length // 2
            self.add(Element(key=("gate", gate.index), kind="gate", net=gate.net,
                             shapes={"GatPoly": [(gate.x - half, gate.low, gate.x + half, gate.high)]}))

        # columns of the grid
        m2_columns = set(t.m2_tracks(self.width))
        vertical = set(m2_columns) | {s.x for s in self.geometry.strips}
        pads = self.pad_candidates(pad_m1)
        xs = sorted({x for x in vertical | {p[2] for p in pads} if low_x <= x <= high_x})
        vertical = {x for x in vertical if low_x <= x <= high_x}
        self.xs = xs
        self.m2_columns = sorted(x for x in m2_columns if low_x <= x <= high_x)

        # Metal1 nodes and track edges
        notch_reach = via_m1_end + tech.rule("M1.b") + wire
        for k in range(1, 8):
            y = t.tracks[k]
            for x in xs:
                self.add(Element(key=("n1", x, k), kind="node",
                                 shapes={"Metal1": [(x - wire, y - wire, x + wire, y + wire)]}))
            for a, b in zip(xs, xs[1:]):
                self.add(Element(key=("h1", a, b, k), kind="edge", ends=(("n1", a, k), ("n1", b, k)),
                                 shapes={"Metal1": [(a - wire, y - wire, b + wire, y + wire)]}, cost=b - a))
                # A landing pad stands out of a plain wire, and beside a contact column of its
                # own net that leaves a notch under M1.b; a wire as tall as the pad fills it.
                if k in ACCESS_TRACKS and (a in m2_columns or b in m2_columns) and b - a < notch_reach:
                    self.add(Element(key=("h1w", a, b, k), kind="edge", ends=(("n1", a, k), ("n1", b, k)),
                                     shapes={"Metal1": [(a - wire, y - via_m1_side, b + wire, y + via_m1_side)]},
                                     cost=b - a + 1))

        # Metal1 column edges, down to VSS and up to VDD
        # At a gate contact's column a vertical edge is offered only where it keeps M1.b from
        # every contact strip, since a strip beside it would leave a notch that nothing fills.
        strips = [r for strip in self.geometry.strips for r in strip.rects]
        m1_space = tech.rule("M1.b") ** 2
        for x in xs:
            for k in range(0, 8):
                y0, y1 = t.tracks[k], t.tracks[k + 1]
                low = ("rail", "VSS") if k == 0 else ("n1", x, k)
                high = ("rail", "VDD") if k == 7 else ("n1", x, k + 1)
                bottom = y0 if k == 0 else y0 - wire
                top = y1 if k == 7 else y1 + wire
                rect = (x - wire, bottom, x + wire, top)
                if x not in vertical:
                    if k in (0, 7) or any(touch or gap < m1_space for gap, touch in (rect_gap(rect, r) for r in strips)):
                        continue
                self.add(Element(key=("v1", x, k), kind="edge", ends=(low, high),
                                 shapes={"Metal1": [rect]}, cost=y1 - y0))

        # Via1 and Metal2
        for x in self.m2_columns:
            for k in range(1, 8):
                y = t.tracks[k]
                self.add(Element(key=("via", x, k), kind="edge", ends=(("n1", x, k), ("n2", x, k)),
                                 shapes={"Via1": [(x - via, y - via, x + via, y + via)],
                                         "Metal1": [(x - via_m1_end, y - via_m1_side, x + via_m1_end, y + via_m1_side)],
                                         "Metal2": [(x - via_m2_side, y - via_m2_end, x + via_m2_side, y + via_m2_end)]},
                                 cost=VIA_COST))
                self.add(Element(key=("n2", x, k), kind="node",
                                 shapes={"Metal2": [(x - m2_wire, y - m2_wire, x + m2_wire, y + m2_wire)]}))
            for k in ACCESS_TRACKS:
                y = t.tracks[k]
                self.add(Element(key=("land", x, k), kind="land", ends=(("n1", x, k),), access=True,
                                 shapes={"Metal1": [(x - via_m1_end, y - via_m1_side, x + via_m1_end, y + via_m1_side)]},
                                 cost=LAND_COST))
            for k in range(1, 7):
                y0, y1 = t.tracks[k], t.tracks[k + 1]
                self.add(Element(key=("v2", x, k), kind="edge", ends=(("n2", x, k), ("n2", x, k + 1)),
                                 shapes={"Metal2": [(x - m2_wire, y0 - m2_wire, x + m2_wire, y1 + m2_wire)]},
                                 cost=METAL2_FACTOR * (y1 - y0)))

        # Horizontal Metal2 runs one pitch only, because the access model finds the Metal2
        # that crowds an access point by the x centre of each shape.
        for a, b in zip(self.m2_columns, self.m2_columns[1:]):
            if b - a != t.m2_pitch:
                continue
            for k in range(1, 8):
                y = t.tracks[k]
                self.add(Element(key=("h2", a, b, k), kind="edge", ends=(("n2", a, k), ("n2", b, k)),
                                 shapes={"Metal2": [(a - m2_wire, y - m2_wire, b + m2_wire, y + m2_wire)]},
                                 cost=ACROSS_FACTOR * (b - a)))

        # gate contacts
        for index, k, x, offset, poly in pads:
            y = self.template.tracks[k]
            self.add(Element(key=("pad", index, k, offset), kind="edge", column=index,
                             ends=(("gate", index), ("n1", x, k)),
                             shapes={"GatPoly": poly,
                                     "Cont": [(x - contact, y - contact, x + contact, y + contact)],
                                     "Metal1": [(x - pad_m1, y - wire, x + pad_m1, y + wire)]},
                             cost=OFFSET_PAD_COST if offset else 0))

        # poly jumpers
        for left, right, k, poly in self.jumper_candidates():
            self.add(Element(key=("jump", left, right, k), kind="edge", ends=(("gate", left), ("gate", right)),
                             shapes={"GatPoly": poly},
                             cost=abs(self.geometry.gates[right].x - self.geometry.gates[left].x)))

    def jumper_candidates(self):
        """GatPoly runs between gates of one net that are neighbours along the row.

        A run is as tall as a gate pad, so that it also fills the Gat.b notch between the
        pads of two such gates, and each gate line is carried on to it where it stops short.
        It keeps Gat.d from every diffusion and Gat.b from every other gate.
        """
        t = self.template
        tech = self.tech
        gat_d, gat_b = tech.rule("Gat.d"), tech.rule("Gat.b")
        activ = [rect for _, rect in self.geometry.activ]
        gates = sorted(self.geometry.gates, key=lambda g: (g.x, g.index))
        result = []
        for i, first in enumerate(gates):
            for second in gates[i + 1:]:
                if second.x == first.x:
                    continue
                between = [g for g in gates if first.x < g.x < second.x]
                if between:
                    break
                if second.net != first.net:
                    continue
                for k in range(1, 8):
                    y = t.tracks[k]
                    run = (first.x, y - t.pad_half, second.x, y + t.pad_half)
                    poly = [run]
                    for gate in (first, second):
                        half = gate.length // 2
                        if run[3] > gate.high:
                            poly.append((gate.x - half, gate.high, gate.x + half, run[3]))
                        elif run[1] < gate.low:
                            poly.append((gate.x - half, run[1], gate.x + half, gate.low))
                    others = [(g.x - g.length // 2, g.low, g.x + g.length // 2, g.high)
                              for g in self.geometry.gates if g.index not in (first.index, second.index)]
                    if self.poly_legal(poly, activ, others, gat_d, gat_b):
                        pair = tuple(sorted((first.index, second.index)))
                        result.append((pair[0], pair[1], k, poly))
        return result

    @staticmethod
    def poly_legal(poly, activ, others, gat_d, gat_b):
        for piece in poly:
            for rect in activ:
                gap, touch = rect_gap(piece, rect)
                if touch or gap < gat_d**2:
                    return False
            for rect in others:
                gap, touch = rect_gap(piece, rect)
                if touch or gap < gat_b**2:
                    return False
        return True

    def pad_candidates(self, pad_m1):
        """Poly contacts on each gate: centred, or moved clear of one neighbouring contact column."""
        t = self.template
        tech = self.tech
        result = []
        activ = [rect for _, rect in self.geometry.activ]
        gat_d = tech.rule("Gat.d")
        cnt_e = tech.rule("Cnt.e")
        gat_b = tech.rule("Gat.b")
        for gate in self.geometry.gates:
            half = gate.length // 2
            pad = max(t.pad_half, half)
            shift = pad_shift(tech, t, gate.length)
            offsets = [0]
            if 0 < shift <= pad + half - tech.rule("Cnt.d"):
                offsets += [-shift, shift]
            others = [
                (g.x - g.length // 2, g.low, g.x + g.length // 2, g.high)
                for g in self.geometry.gates if g.index != gate.index
            ]
            for k in range(1, 8):
                y = t.tracks[k]
                for offset in offsets:
                    x = gate.x + offset
                    square = (x - pad, y - t.pad_half, x + pad, y + t.pad_half)
                    poly = [square]
                    # A gate line that only met the pad's edge would leave a neck under
                    # Gat.a where the pad is moved sideways, so the line runs on across it.
                    if square[3] > gate.high:
                        poly.append((gate.x - half, gate.high, gate.x + half, square[3]))
                    elif square[1] < gate.low:
                        poly.append((gate.x - half, square[1], gate.x + half, gate.low))
                    contact = (x - t.contact // 2, y - t.contact // 2, x + t.contact // 2, y + t.contact // 2)
                    if not self.pad_legal(poly, contact, activ, others, gat_d, cnt_e, gat_b):
                        continue
                    if x - pad_m1 < t.m1_margin or x + pad_m1 > self.width - t.m1_margin:
                        continue
                    if square[0] < t.poly_margin or square[2] > self.width - t.poly_margin:
                        continue
                    result.append((gate.index, k, x, offset, poly))
        return result

    @staticmethod
    def pad_legal(poly, contact, activ, others, gat_d, cnt_e, gat_b):
        for rect in activ:
            for piece in poly:
                gap, touch = rect_gap(piece, rect)
                if touch or gap < gat_d**2:
                    return False
            gap, touch = rect_gap(contact, rect)
            if touch or gap < cnt_e**2:
                return False
        for rect in others:
            for piece in poly:
                gap, touch = rect_gap(piece, rect)
                if touch or gap < gat_b**2:
                    return False
        return True

    def relations(self):
        """Pairs of elements that touch or must stay apart, found through a coarse bucket grid."""
        reach = max(self.spacing.values(), default=0)
        bucket = 200
        buckets = {}
        boxes = []
        for index, element in enumerate(self.elements):
            rects = [r for rs in element.shapes.values() for r in rs]
            box = (min(r[0] for r in rects) - reach, min(r[1] for r in rects) - reach,
                   max(r[2] for r in rects) + reach, max(r[3] for r in rects) + reach)
            boxes.append(box)
            for bx in range(box[0] // bucket, box[2] // bucket + 1):
                for by in range(box[1] // bucket, box[3] // bucket + 1):
                    buckets.setdefault((bx, by), []).append(index)
        seen = set()
        result = []
        for members in buckets.values():
            for i_pos, i in enumerate(members):
                for j in members[i_pos + 1:]:
                    pair = (i, j) if i < j else (j, i)
                    if pair in seen:
                        continue
                    seen.add(pair)
                    found = relation(self.elements[pair[0]], self.elements[pair[1]], self.spacing)
                    if not found:
                        continue
                    bridges = []
                    if found[0] == "apart":
                        bridges = self.bridges(found[1], found[2], pair, buckets, bucket)
                    result.append((pair[0], pair[1], found[0], bridges))
        return sorted(result)

    def bridges(self, layer, boxes, pair, buckets, bucket):
        """Elements whose shapes reach into every gap box of a pair, so that they could join it."""
        found = None
        for box in boxes:
            candidates = set()
            for bx in range(box[0] // bucket, box[2] // bucket + 1):
                for by in range(box[1] // bucket, box[3] // bucket + 1):
                    candidates.update(buckets.get((bx, by), []))
            hits = set()
            for index in candidates:
                if index in pair or self.elements[index].kind not in ("edge", "land"):
                    continue
                for rect in self.elements[index].shapes.get(layer, []):
                    if covers(rect, box):
                        hits.add(index)
            found = hits if found is None else found & hits
        return sorted(found or ())


def pad_shift(tech, template, length):
    """How far a gate contact moves so that its Metal1 keeps M1.b from one contact column."""
    pad_m1 = template.contact // 2 + tech.rule("M1.c1")
    column_offset = length // 2 + tech.rule("Cnt.f") + template.contact // 2
    return max(0, tech.rule("M1.b") + pad_m1 - (column_offset - tech.rule("M1.a") // 2))


def terminals_of(grid, net):
    result = []
    if net in SUPPLIES:
        result.append(("rail", net))
    for i, strip in enumerate(grid.geometry.strips):
        if strip.net == net:
            result.append(("strip", i))
    for gate in grid.geometry.gates:
        if gate.net == net:
            result.append(("gate", gate.index))
    return result


def map_end(end, strip_nodes):
    if end in strip_nodes and end[0] == "n1":
        return ("strip", strip_nodes[end])
    return end


def spacing_rule(first, second, grid):
    for layer, rule in SPACING_RULES.items():
        a, b = first.shapes.get(layer), second.shapes.get(layer)
        if not a or not b:
            continue
        limit = grid.spacing[layer] ** 2
        for r in a:
            for s in b:
                gap, touch = rect_gap(r, s)
                if not touch and gap < limit:
                    return rule
    return "spacing"


class RoutingError(Exception):
    """A routing that failed, with the work it spent and, where known, the spans of x at fault."""

    def __init__(self, message, work=0.0, spans=None):
        super().__init__(message)
        self.work = work
        self.spans = spans


@dataclass
class Problem:
    """A grid with what every routing step needs to know of it."""

    grid: object
    nets: list
    ports: list
    relations: list
    terminals: dict
    fixed_net: dict
    strip_nodes: dict
    allowed: dict
    node_index: dict
    index_of: dict
    partners: dict = field(default_factory=dict)
    exclusive: list = field(default_factory=list)
    _access: dict = None

    @property
    def elements(self):
        return self.grid.elements

    def pin_nets(self):
        return [net for net in self.nets if net in self.ports and net not in SUPPLIES]

    def access_table(self, rules):
        """For every access point of the cell, the elements whose Via1 crowds its cut, and for each
        of its Metal2 stripes the elements whose Metal2 crowds that stripe."""
        if self._access is not None:
            return self._access
        template = self.grid.template
        reach = max(rules.m2_space, rules.via_space) + template.m2_pitch
        boxes = []
        for index, element in enumerate(self.elements):
            metal2 = element.shapes.get("Metal2", [])
            vias = element.shapes.get("Via1", [])
            if metal2 or vias:
                boxes.append((index, metal2, vias))
        table = {}
        for x in template.m2_tracks(self.grid.width):
            near = [(i, m, v) for i, m, v in boxes
                    if any(abs((r[0] + r[2]) // 2 - x) <= reach for r in m + v)]
            for k in range(1, 8):
                y = template.tracks[k]
                cut = access.cut(x, y, rules)
                crowd = frozenset(i for i, _, v in near if v and not access.clear(cut, [c for c in v if c != cut],
                                                                                     rules.via_space))
                stripes = [frozenset(i for i, m, _ in near if m and not access.clear(stripe, m, rules.m2_space))
                           for stripe in access.stripes(x, y, rules)]
                table[(x, y)] = (crowd, stripes)
        self._access = table
        return table


def prepare(geometry, tech, template, ports):
    grid = Grid(geometry, tech, template, ports)
    elements = grid.elements
    nets = sorted({s.net for s in geometry.strips} | {g.net for g in geometry.gates} | set(ports))
    relations = grid.relations()

    # strip nodes belong to their strip
    strip_nodes = {}
    for i, strip in enumerate(geometry.strips):
        for k in strip.tracks:
            strip_nodes[("n1", strip.x, k)] = i
        for k in strip.tracks[:-1]:
            strip_nodes[("v1", strip.x, k)] = i
    fixed_net = {}
    for index, element in enumerate(elements):
        if element.kind in ("rail", "strip", "gate"):
            fixed_net[index] = element.net
        elif element.key in strip_nodes:
            fixed_net[index] = geometry.strips[strip_nodes[element.key]].net

    # terminals and the span that each net may use
    terminals = {}
    windows = {}
    for net in nets:
        found = terminals_of(grid, net)
        if not found:
            raise RoutingError(f"net {net} has no terminal in the layout")
        xs = []
        for kind, ref in found:
            if kind == "rail":
                xs += [0, geometry.width]
            elif kind == "strip":
                xs.append(geometry.strips[ref].x)
            else:
                xs.append(geometry.gates[ref].x)
        margin = 2 * template.m2_pitch
        windows[net] = (min(xs) - margin, max(xs) + margin)
        terminals[net] = found

    # fixed shapes among themselves
    for i, j, kind, bridges in relations:
        if i in fixed_net and j in fixed_net:
            rule = spacing_rule(elements[i], elements[j], grid) if kind == "apart" else "short"
            if fixed_net[i] != fixed_net[j]:
                raise RoutingError(f"fixed shapes {elements[i].key} and {elements[j].key} break {rule}")
            if kind == "apart" and not bridges:
                raise RoutingError(f"fixed shapes {elements[i].key} and {elements[j].key} break {rule}")

    # which nets may use each element: inside its span, and clear of fixed shapes of other nets
    allowed = {}
    for index, element in enumerate(elements):
        if index in fixed_net:
            continue
        rects = [r for rs in element.shapes.values() for r in rs]
        low, high = min(r[0] for r in rects), max(r[2] for r in rects)
        if element.key[0] == "pad":
            allowed[index] = {geometry.gates[element.column].net}
        elif element.kind == "land":
            allowed[index] = {n for n in nets if n in ports and n not in SUPPLIES}
        else:
            allowed[index] = {n for n in nets if high >= windows[n][0] and low <= windows[n][1]}
    confine(allowed, relations, fixed_net)

    index_of = {e.key: i for i, e in enumerate(elements)}
    node_index = {key: i for key, i in index_of.items() if elements[i].kind == "node"}
    return Problem(grid=grid, nets=nets, ports=list(ports), relations=relations, terminals=terminals,
                   fixed_net=fixed_net, strip_nodes=strip_nodes, allowed=allowed, node_index=node_index, index_of=index_of,
                   partners=partners_of(relations), exclusive=exclusive(elements, relations))


def exclusive(elements, relations):
    """Pairs that touch where their contacts or vias overlap without being one cut, with the rule.

    Such a pair may carry one net as far as the metal goes, but the merged cut is a bar
    that the kit's rules refuse, so the two are never used together.
    """
    result = []
    for i, j, kind, _ in relations:
        if kind != "touch":
            continue
        # one gate's contact positions already exclude each other
        if elements[i].key[0] == elements[j].key[0] == "pad" and elements[i].column == elements[j].column:
            continue
        for layer, rule in CUT_LAYERS.items():
            first, second = elements[i].shapes.get(layer, []), elements[j].shapes.get(layer, [])
            if any(a != b and rect_gap(a, b)[1] for a in first for b in second):
                result.append((i, j, rule))
                break
    return result


def confine(allowed, relations, fixed_net):
    """Beside a fixed shape, only its net, and not even that where no filler could join them."""
    for i, j, kind, bridges in relations:
        for a, b in ((i, j), (j, i)):
            if a in fixed_net and b in allowed:
                net = fixed_net[a]
                allowed[b] &= {net}
                if kind == "apart" and not bridges:
                    allowed[b].discard(net)


def partners_of(relations):
    """Every element's related elements, with the kind of relation and its bridges."""
    partners = {}
    for i, j, kind, bridges in relations:
        partners.setdefault(i, []).append((j, kind, bridges))
        partners.setdefault(j, []).append((i, kind, bridges))
    return partners
