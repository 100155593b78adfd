"""Metal1 and Metal2 routing inside a cell, solved by CP-SAT on a grid of tracks and columns.

The grid has Metal1 nodes at every column of interest (contacts, gate contacts, Metal2
tracks) on the seven Metal1 tracks, Metal1 edges along tracks and up contact and Metal2
columns, Via1 and Metal2 on the Metal2 tracks, and a choice of poly contacts per gate.
Each element carries its drawn shapes. Two elements that touch, or that sit closer than
a spacing rule, never carry two nets; within one net, such a pair needs an element that
fills the gap. An integer flow joins each net's terminals. A shortest-path routing, one
net at a time, gives the solver its starting point. After each solve, pieces of a net
that reach none of its terminals are dropped, and minimum-area faults and spacing faults
inside a net come back as cuts for another round.
"""

import heapq
from dataclasses import dataclass

import klayout.db as kdb
from ortools.sat.python import cp_model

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

ACCESS_TRACKS = range(2, 7)
ACCESS_CAP = 4
ACCESS_REWARD = 120
VIA_COST = 150
METAL2_FACTOR = 3
OFFSET_PAD_COST = 5
CUT_ROUNDS = 30


class RoutingError(Exception):
    pass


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
                    apart = apart or (layer, [])
                    if layer == apart[0]:
                        apart[1].append(gap_box(a, b))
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
        for k in range(1, 8):
            y = t.tracks[k]
            for x in xs:
                self.add(Element(key=("n1", x, k), kind="node",
                                 shapes={"Metal1": [(x - wire, y - wire, x + wire, y + wire)]},
                                 access=(x in m2_columns and k in ACCESS_TRACKS)))
            for a, b in zip(xs, xs[1:]):
                self.add(Element(key=("h1", a, b, k), kind="edge", ends=(("n1", a, k), ("n1", b, k)),
                                 shapes={"Metal1": [(a - wire, y - wire, b + wire, y + wire)]}, cost=b - a))

        # Metal1 column edges, down to VSS and up to VDD
        for x in sorted(vertical):
            for k in range(0, 8):
                y0, y1 = t.tracks[k], t.tracks[k + 1]
                low = ("rail", "VSS") if k == 0 else ("n1", x, k)
                high = ("rail", "VDD") if k == 7 else ("n1", x, k + 1)
                bottom = y0 if k == 0 else y0 - wire
                top = y1 if k == 7 else y1 + wire
                self.add(Element(key=("v1", x, k), kind="edge", ends=(low, high),
                                 shapes={"Metal1": [(x - wire, bottom, x + wire, top)]}, cost=y1 - y0))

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
            for k in range(1, 7):
                y0, y1 = t.tracks[k], t.tracks[k + 1]
                self.add(Element(key=("v2", x, k), kind="edge", ends=(("n2", x, k), ("n2", x, k + 1)),
                                 shapes={"Metal2": [(x - m2_wire, y0 - m2_wire, x + m2_wire, y1 + m2_wire)]},
                                 cost=METAL2_FACTOR * (y1 - y0)))

        # gate contacts
        for index, k, x, offset, poly in pads:
            y = self.template.tracks[k]
            self.add(Element(key=("pad", index, k, offset), kind="edge", column=index,
                             ends=(("gate", index), ("n1", x, k)),
                             shapes={"GatPoly": poly,
                                     "Cont": [(x - contact, y - contact, x + contact, y + contact)],
                                     "Metal1": [(x - pad_m1, y - wire, x + pad_m1, y + wire)]},
                             cost=OFFSET_PAD_COST if offset else 0))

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
                if index in pair or self.elements[index].kind != "edge":
                    continue
                for rect in self.elements[index].shapes.get(layer, []):
                    if rect[0] <= box[0] and rect[2] >= box[2] and rect[1] <= box[1] and rect[3] >= box[3]:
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


def route(geometry, tech, template, ports, work_limit=60.0, seed=1, log=print):
    grid = Grid(geometry, tech, template, ports)
    elements = grid.elements
    nets = sorted({s.net for s in geometry.strips} | {g.net for g in geometry.gates} | set(ports))
    relations = grid.relations()
    log(f"route: {len(elements)} elements, {len(relations)} pairs, {len(nets)} nets")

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

    # windows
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

    # which nets may use each element: inside the window, and clear of fixed shapes of other nets
    allowed = {}
    for index, element in enumerate(elements):
        if index in fixed_net:
            continue
        rects = [r for rs in element.shapes.values() for r in rs]
        low, high = min(r[0] for r in rects), max(r[2] for r in rects)
        if element.key[0] == "pad":
            allowed[index] = {geometry.gates[element.column].net}
        else:
            allowed[index] = {n for n in nets if high >= windows[n][0] and low <= windows[n][1]}
    for i, j, kind, bridges in relations:
        for a, b in ((i, j), (j, i)):
            if a in fixed_net and b in allowed:
                net = fixed_net[a]
                allowed[b] &= {net}
                if kind == "apart" and not bridges:
                    allowed[b].discard(net)

    net_number = {net: k + 1 for k, net in enumerate(nets)}
    node_index = {e.key: i for i, e in enumerate(elements) if e.kind == "node"}
    incident = {}
    for index, element in enumerate(elements):
        if element.kind == "edge":
            for end in element.ends:
                incident.setdefault(end, []).append(index)

    cuts = []
    rounds = 0
    total_work = 0.0
    hint = greedy(grid, nets, terminals, allowed, fixed_net, relations, strip_nodes, log)
    while True:
        rounds += 1
        model = cp_model.CpModel()
        use = {}
        for index, element in enumerate(elements):
            if index in fixed_net:
                if element.kind not in ("rail", "strip", "gate"):
                    use[(fixed_net[index], index)] = 1
                continue
            for net in sorted(allowed[index]):
                use[(net, index)] = model.NewBoolVar(f"u_{net}_{index}")
        nets_of = {}
        for (net, index) in use:
            nets_of.setdefault(index, []).append(net)
        occupied, owner = {}, {}
        for index, members in nets_of.items():
            terms = [(n, use[(n, index)]) for n in members]
            if len(terms) == 1 and isinstance(terms[0][1], int):
                occupied[index], owner[index] = 1, net_number[terms[0][0]]
                continue
            occupied[index] = model.NewBoolVar(f"o_{index}")
            owner[index] = model.NewIntVarFromDomain(
                cp_model.Domain.FromValues([0] + [net_number[n] for n, _ in terms]), f"w_{index}"
            )
            model.AddExactlyOne([occupied[index].Not()] + [v for _, v in terms])
            model.Add(owner[index] == sum(net_number[n] * v for n, v in terms))

        # shorts and spacing, each tagged with the rule it encodes
        # Two elements that touch, or sit closer than a spacing rule, never carry two nets.
        # Within one net, two shapes closer than the rule must be joined by an element
        # that fills the gap between them; with none that could, they stay apart.
        for i, j, kind, bridges in relations:
            if i not in occupied or j not in occupied:
                # beside a fixed shape of its own net, an element needs a filler
                fixed, loose = (i, j) if j in occupied else (j, i)
                if kind == "apart" and fixed in fixed_net and (fixed_net[fixed], loose) in use:
                    net = fixed_net[fixed]
                    fill = [use[(net, b)] for b in bridges if (net, b) in use]
                    rule = spacing_rule(elements[i], elements[j], grid)
                    model.Add(use[(net, loose)] <= sum(fill)).WithName(rule)
                continue
            if isinstance(owner[i], int) and isinstance(owner[j], int):
                continue
            rule = spacing_rule(elements[i], elements[j], grid) if kind == "apart" else "short"
            literals = [x for x in (occupied[i], occupied[j]) if not isinstance(x, int)]
            model.Add(owner[i] == owner[j]).WithName(rule).OnlyEnforceIf(literals)
            if kind != "apart":
                continue
            for net in sorted(set(nets_of.get(i, [])) & set(nets_of.get(j, []))):
                ui, uj = use[(net, i)], use[(net, j)]
                if isinstance(ui, int) and isinstance(uj, int):
                    continue
                fill = [use[(net, b)] for b in bridges if (net, b) in use]
                model.Add(ui + uj - 1 <= sum(fill)).WithName(rule)

        # nodes follow their edges, and an edge needs its nodes
        for key, index in node_index.items():
            for net in nets_of.get(index, []):
                var = use[(net, index)]
                if isinstance(var, int):
                    continue
                edges = [use[(net, e)] for e in incident.get(key, []) if (net, e) in use]
                if not edges:
                    model.Add(var == 0)
                    continue
                for edge in edges:
                    model.Add(var >= edge)
                model.Add(var <= sum(edges))
        for index, element in enumerate(elements):
            if element.kind != "edge":
                continue
            for end in element.ends:
                if end in node_index:
                    for net in nets_of.get(index, []):
                        var = use[(net, index)]
                        if (net, node_index[end]) not in use and not isinstance(var, int):
                            model.Add(var == 0)

        # one gate contact per gate
        for gate in geometry.gates:
            pads = [use[(gate.net, i)] for i, e in enumerate(elements)
                    if e.key[0] == "pad" and e.column == gate.index and (gate.net, i) in use]
            if not pads:
                raise RoutingError(f"gate {gate.index} ({gate.net}) has no legal contact position")
            model.AddExactlyOne(pads)

        # terminals joined by flow
        # A pin net also sends a unit to every node it uses: its access reward would
        # otherwise pull out pieces that float free. Other nets drop such pieces after the solve.
        for net in nets:
            found = terminals[net]
            sinks = {t: 1 for t in found[1:]}
            if net in ports and net not in SUPPLIES:
                for key, index in node_index.items():
                    if (net, index) in use and key not in strip_nodes:
                        sinks[key] = use[(net, index)]
            capacity = len(sinks)
            if capacity == 0:
                continue
            balance = {}
            for index, element in enumerate(elements):
                if element.kind != "edge" or (net, index) not in use:
                    continue
                var = use[(net, index)]
                flow = model.NewIntVar(-capacity, capacity, "")
                if not isinstance(var, int):
                    model.Add(flow <= capacity * var)
                    model.Add(-flow <= capacity * var)
                a, b = (map_end(end, strip_nodes) for end in element.ends)
                balance.setdefault(a, []).append(-flow)
                balance.setdefault(b, []).append(flow)
            for terminal in found:
                if terminal not in balance:
                    raise RoutingError(f"net {net}: terminal {terminal} has no reachable edge")
            for node, flows in balance.items():
                if node == found[0]:
                    model.Add(sum(flows) == -sum(sinks.values()))
                else:
                    model.Add(sum(flows) == sinks.get(node, 0))

        # cuts from earlier rounds
        for rule, net, island, boundary, need in cuts:
            model.Add(
                sum(use[(net, b)] for b in boundary)
                + need * sum(1 - use[(net, e)] for e in island if not isinstance(use[(net, e)], int))
                >= need
            ).WithName(rule)

        # objective
        terms = []
        for (net, index), var in use.items():
            element = elements[index]
            if element.cost and not isinstance(var, int):
                terms.append(element.cost * var)
        for net in ports:
            if net in SUPPLIES:
                continue
            points = [use[(net, i)] for i, e in enumerate(elements) if e.access and (net, i) in use]
            if not points:
                continue
            reward = model.NewIntVar(0, ACCESS_CAP, f"access_{net}")
            model.Add(reward <= sum(points))
            terms.append(-ACCESS_REWARD * reward)
        model.Minimize(sum(terms))
        if hint:
            complete_hint(model, use, hint, seed)

        # A round that finds nothing in its budget gets twice the budget, up to four times.
        for factor in (1, 2, 4):
            solver = cp_model.CpSolver()
            solver.parameters.num_workers = 1
            solver.parameters.random_seed = seed
            solver.parameters.max_deterministic_time = work_limit * factor
            status = solver.Solve(model)
            total_work += solver.deterministic_time
            name = solver.StatusName(status)
            solved = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
            log(f"route round {rounds}: {name}, objective {solver.ObjectiveValue() if solved else 'none'}, "
                f"work {solver.deterministic_time:.2f}")
            if solved or status == cp_model.INFEASIBLE:
                break
        if not solved:
            raise RoutingError(f"routing found no layout ({name})")

        hint = {key: (1 if isinstance(var, int) else solver.Value(var)) for key, var in use.items()}
        for key in floating(hint, elements, terminals, strip_nodes):
            hint[key] = 0
        used = [(elements[index], net) for (net, index), value in hint.items() if value]
        new_cuts = area_cuts(used, elements, grid, use, tech) + spacing_cuts(used, elements, grid, use)
        if not new_cuts:
            break
        for rule, net, island, boundary, need in new_cuts:
            log(f"  cut {rule} on {net}: {len(island)} elements or {need} of {len(boundary)} more")
        if rounds >= CUT_ROUNDS:
            raise RoutingError(f"cuts did not settle after {rounds} rounds")
        cuts += new_cuts

    fixed = [e for e in elements if e.kind in ("rail", "strip", "gate")]
    return Routing(
        used=used,
        fixed=fixed,
        status="optimal" if name == "OPTIMAL" else "feasible, not proven optimal",
        work=total_work,
        rounds=rounds,
        objective=solver.ObjectiveValue(),
    )


def complete_hint(model, use, hint, seed):
    """Turns a hint on the element choices into a full one, flows included.

    The solver starts well only from a complete hint, so we solve once with the choices
    fixed, which takes little work, and hint every variable with that solution.
    """
    for key, var in use.items():
        if not isinstance(var, int):
            model.AddHint(var, hint.get(key, 0))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.fix_variables_to_their_hinted_value = True
    solver.parameters.max_deterministic_time = 5.0
    status = solver.Solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return
    solution = solver.ResponseProto().solution
    model.ClearHints()
    proto = model.Proto()
    proto.solution_hint.vars.extend(range(len(proto.variables)))
    proto.solution_hint.values.extend(solution)


def greedy(grid, nets, terminals, allowed, fixed_net, relations, strip_nodes, log, rounds=40):
    """A first routing by negotiated shortest paths, to start the solver from.

    Every net is routed by shortest paths from its growing tree. Elements that clash
    with another net's elements may still be taken, at a price that grows with each
    pass for every element that stays in dispute, until no net clashes with another.
    """
    elements = grid.elements
    partners = {}
    for i, j, kind, bridges in relations:
        partners.setdefault(i, []).append((j, kind, bridges))
        partners.setdefault(j, []).append((i, kind, bridges))
    arcs = {}
    for index, element in enumerate(elements):
        if element.kind == "edge":
            a, b = (map_end(end, strip_nodes) for end in element.ends)
            arcs.setdefault(a, []).append((b, index))
            arcs.setdefault(b, []).append((a, index))
    node_index = {e.key: i for i, e in enumerate(elements) if e.kind == "node"}
    # near[e][n]: elements of net n at or beside e; lonely[e][n]: those that no filler could join
    near = {}
    lonely = {}
    total = {}

    def occupy(index, net, step):
        for other, kind, bridges in [(index, "touch", True)] + partners.get(index, []):
            counts = near.setdefault(other, {})
            counts[net] = counts.get(net, 0) + step
            total[other] = total.get(other, 0) + step
            if kind == "apart" and not bridges:
                alone = lonely.setdefault(other, {})
                alone[net] = alone.get(net, 0) + step

    def clashes(index, net):
        return total.get(index, 0) - near.get(index, {}).get(net, 0) + lonely.get(index, {}).get(net, 0)

    for index, net in fixed_net.items():
        occupy(index, net, 1)
    routes = {}
    history = {}
    order = sorted(nets, key=lambda n: (-len(terminals[n]), n))
    for attempt in range(rounds):
        penalty = 50 * (attempt + 1)
        for net in order:
            for index in routes.pop(net, ()):
                occupy(index, net, -1)
            taken = connect(net, terminals[net], arcs, node_index, elements, allowed, fixed_net,
                            lambda index: clashes(index, net) * penalty + history.get(index, 0))
            if taken is None:
                log(f"route: {net} has no path at all")
                return None
            routes[net] = taken
            for index in taken:
                occupy(index, net, 1)
        disputed = [index for net, taken in routes.items() for index in taken if clashes(index, net)]
        if not disputed:
            log(f"route: first routing found after {attempt + 1} passes")
            return {(net, index): 1 for net, taken in routes.items() for index in taken}
        for index in disputed:
            history[index] = history.get(index, 0) + 40
    log(f"route: no first routing after {rounds} passes; the solver starts cold")
    return None


def connect(net, found, arcs, node_index, elements, allowed, fixed_net, price):
    """One net's terminals joined by shortest paths from its growing tree; the elements taken."""

    def usable(index):
        if index in fixed_net:
            return fixed_net[index] == net
        return net in allowed.get(index, ())

    taken = set()

    def take(index):
        if index not in fixed_net:
            taken.add(index)
        for end in elements[index].ends:
            if end in node_index and node_index[end] not in fixed_net:
                taken.add(node_index[end])

    def cost(index, neighbour):
        total = max(elements[index].cost, 1) + price(index)
        if neighbour in node_index:
            total += price(node_index[neighbour])
        return total

    if len(found) == 1:
        if found[0][0] != "gate":
            return taken
        # a lone gate still needs its contact
        pads = sorted(
            (cost(i, end), i) for end, i in arcs.get(found[0], [])
            if usable(i) and usable(node_index[end])
        )
        if not pads:
            return None
        take(pads[0][1])
        return taken

    padded = set()
    tree = {found[0]}
    for terminal in found[1:]:
        distance = {node: 0 for node in tree}
        previous = {}
        queue = [(0, repr(node), node) for node in tree]
        heapq.heapify(queue)
        while queue:
            total, _, node = heapq.heappop(queue)
            if node == terminal:
                break
            if total > distance.get(node, float("inf")):
                continue
            if node[0] == "gate" and (node in padded or node != found[0]):
                continue
            for neighbour, index in arcs.get(node, []):
                if not usable(index) or (neighbour in node_index and not usable(node_index[neighbour])):
                    continue
                if neighbour[0] == "gate" and neighbour != terminal:
                    continue
                step = total + cost(index, neighbour)
                if step < distance.get(neighbour, float("inf")):
                    distance[neighbour] = step
                    previous[neighbour] = (node, index)
                    heapq.heappush(queue, (step, repr(neighbour), neighbour))
        if terminal not in previous:
            return None
        node = terminal
        while node in previous:
            back, index = previous[node]
            take(index)
            tree.add(node)
            if elements[index].key[0] == "pad":
                padded.add(node if node[0] == "gate" else back)
            node = back
    return taken


def floating(chosen, elements, terminals, strip_nodes):
    """Elements of a net that reach none of its terminals; a solution may drop them freely."""
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    members = [(net, index) for (net, index), value in chosen.items() if value]
    for net, index in members:
        element = elements[index]
        if element.kind == "edge":
            a, b = (map_end(end, strip_nodes) for end in element.ends)
            parent[find((net, a))] = find((net, b))
            parent[find((net, "element", index))] = find((net, a))
    anchors = {find((net, t)) for net, found in terminals.items() for t in found}
    result = []
    for net, index in members:
        element = elements[index]
        if element.kind == "edge":
            root = find((net, "element", index))
        else:
            root = find((net, map_end(element.key, strip_nodes)))
        if root not in anchors and element.key not in strip_nodes:
            result.append((net, index))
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


def area_cuts(used, elements, grid, use, tech):
    """Islands of one net on one metal that are under the kit's minimum area, with the edges that would grow them."""
    index_of = {id(e): i for i, e in enumerate(elements)}
    cuts = []
    for layer, rule in AREA_RULES.items():
        minimum = tech.area(rule)
        by_net = {}
        for element, net in used:
            if layer in element.shapes:
                by_net.setdefault(net, []).append(element)
        for e in grid.elements:
            if e.kind in ("rail", "strip") and layer in e.shapes:
                by_net.setdefault(e.net, []).append(e)
        for net, members in by_net.items():
            region = kdb.Region()
            for element in members:
                for rect in element.shapes[layer]:
                    region.insert(kdb.Box(*rect))
            region.merge()
            for polygon in region.each():
                if polygon.area() >= minimum:
                    continue
                inside = kdb.Region(polygon)
                island = [index_of[id(e)] for e in members
                          if any(inside.interacting(kdb.Region(kdb.Box(*r))).count() for r in e.shapes[layer])]
                boundary = []
                for i, e in enumerate(elements):
                    if e.kind != "edge" or (net, i) not in use or i in island or layer not in e.shapes:
                        continue
                    if any(not kdb.Region(kdb.Box(*r)).interacting(inside).is_empty() for r in e.shapes[layer]):
                        boundary.append(i)
                if not boundary:
                    raise RoutingError(f"{net}: a {layer} island of {polygon.area()} units is under {rule} and cannot grow")

                # ask at once for as many growing edges as the largest of them would need
                gains = []
                for i in boundary:
                    piece = kdb.Region()
                    for rect in elements[i].shapes[layer]:
                        piece.insert(kdb.Box(*rect))
                    gains.append((piece - inside).area())
                gains.sort(reverse=True)
                need, total = 0, 0
                while total < minimum - polygon.area() and need < len(gains):
                    total += gains[need]
                    need += 1
                variable = [i for i in island if (net, i) in use]
                cuts.append((rule, net, variable, boundary, max(need, 1)))
    return cuts


def spacing_cuts(used, elements, grid, use):
    """Spacing and notch faults inside one net, each answered by a cut.

    A cut says that the elements on either side of the fault may not all stay unless one
    of the elements that would fill the gap joins them.
    """
    index_of = {id(e): i for i, e in enumerate(elements)}
    members = {}
    for element, net in used:
        members.setdefault(net, []).append(element)
    for element in grid.elements:
        if element.kind in ("rail", "strip", "gate"):
            members.setdefault(element.net, []).append(element)
    cuts = []
    for layer, rule in SPACING_RULES.items():
        spacing = grid.spacing[layer]
        for net, group in sorted(members.items()):
            region = kdb.Region()
            for element in group:
                for rect in element.shapes.get(layer, []):
                    region.insert(kdb.Box(*rect))
            if region.is_empty():
                continue
            for pair in region.merged().space_check(spacing).each():
                sides = []
                for edge in (pair.first, pair.second):
                    probe = kdb.Region(edge.bbox().enlarged(1, 1))
                    sides.append([
                        index_of[id(e)] for e in group
                        if any(not probe.interacting(kdb.Region(kdb.Box(*r))).is_empty() for r in e.shapes.get(layer, []))
                    ])
                gap = kdb.Region(pair.bbox())
                chosen = {i for side in sides for i in side}
                bridges = [
                    i for i, e in enumerate(elements)
                    if (net, i) in use and i not in chosen and e.kind == "edge"
                    and any(not gap.interacting(kdb.Region(kdb.Box(*r))).is_empty() for r in e.shapes.get(layer, []))
                ]
                variable = [i for i in chosen if (net, i) in use and not isinstance(use[(net, i)], int)]
                if not variable and not bridges:
                    raise RoutingError(f"{net}: fixed shapes break {rule} at {pair.bbox()}")
                cuts.append((rule, net, variable, bridges, 1))
    return cuts
