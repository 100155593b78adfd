"""Transistor placement: CP-SAT orders the device columns and picks each finger's orientation.

Neighbouring fingers share a diffusion where their facing terminals are on one net, which
saves a contact and a diffusion break. The model is a Hamiltonian path over the columns
(AddCircuit with a dummy end node) whose arcs carry the gap that their orientations need.
Split columns on offer are optional nodes, left out by a self-loop, and every finger is
placed in exactly one column. It first minimises the cell width, then keeps that width, adds the gate positions and
minimises the summed horizontal span of every net, starting from the first solution.
"""

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from gd8.devices import KINDS, band, contact_tracks
from gd8.netlist import SUPPLIES, Column, split_column


class PlacementError(Exception):
    pass


@dataclass
class Spacing:
    """Gate-centre distances, all from kit rules, in 5 nm units."""

    contacted_end: int
    contacted_shared: int
    uncontacted: int
    uncontacted_stepped: int
    broken: int
    empty: int
    poly: int
    edge_activ: int
    edge_pmos: int
    edge_poly: int

    @classmethod
    def from_rules(cls, tech, template):
        contact_row = tech.rule("Cnt.f") + tech.rule("Cnt.a") + tech.rule("Cnt.c")
        return cls(
            contacted_end=contact_row,
            contacted_shared=2 * tech.rule("Cnt.f") + tech.rule("Cnt.a"),
            uncontacted=tech.rule("Gat.b"),
            uncontacted_stepped=tech.rule("Act.c") + tech.rule("Gat.d"),
            broken=2 * contact_row + tech.rule("Act.b"),
            empty=contact_row + tech.rule("Gat.d"),
            poly=tech.rule("Gat.b"),
            edge_activ=contact_row + template.activ_margin,
            edge_pmos=contact_row + template.pmos_margin,
            edge_poly=template.poly_margin,
        )


@dataclass
class PlacedColumn:
    column: object
    x: int
    flip: dict = field(default_factory=dict)

    def finger(self, kind):
        return self.column.row(kind)

    def left(self, kind):
        finger = self.finger(kind)
        if finger is None:
            return None
        return finger.drain if self.flip[kind] else finger.source

    def right(self, kind):
        finger = self.finger(kind)
        if finger is None:
            return None
        return finger.source if self.flip[kind] else finger.drain


@dataclass
class Placement:
    width: int
    columns: list
    status: str
    work: float
    contacted: dict
    used: int = 0
    shift: int = 0


def pad_half(column, template):
    return max(template.pad_half, column.length // 2)


def split_pads(p_width, n_width, tech, template):
    """Track pairs (PMOS pad, NMOS pad) where both gate contacts of a split column fit.

    Both pads sit in the band between the diffusions, each with Cnt.e and Gat.d from every
    diffusion of the column, and the P gate's poly, run down to its pad, keeps Gat.b from
    the N gate's poly, run up to its own. The pads are centred on the gate.
    """
    cnt_e, gat_d, gat_b, gat_c = (tech.rule(r) for r in ("Cnt.e", "Gat.d", "Gat.b", "Gat.c"))
    p_low = template.pmos_top - p_width
    n_high = template.nmos_bottom + n_width
    reach = max(template.contact // 2 + cnt_e, template.pad_half + gat_d)
    inside = [k for k in range(1, 8) if template.tracks[k] - reach >= n_high and template.tracks[k] + reach <= p_low]
    result = []
    for p_track in inside:
        for n_track in inside:
            p_bottom = min(p_low - gat_c, template.tracks[p_track] - template.pad_half)
            n_top = max(n_high + gat_c, template.tracks[n_track] + template.pad_half)
            if p_bottom - n_top >= gat_b:
                result.append((p_track, n_track))
    return result


def fingers_of(column):
    return [f for f in (column.n, column.p) if f is not None]


def split_offers(columns, tech, template):
    """Single-finger columns and split columns that placement may use beside the ordinary ones.

    Two single-finger columns pair where both gate contacts fit. A PMOS and an NMOS finger
    on the same two diffusion nets, such as the halves of a transmission gate, may also
    leave their ordinary columns to pair, and their partners are then offered alone.
    """
    singles = [c for c in columns if (c.n is None) != (c.p is None)]
    offers = []
    for p_column in columns:
        for n_column in columns:
            p, n = p_column.p, n_column.n
            if p is None or n is None or p_column is n_column or p.gate == n.gate:
                continue
            if {p.source, p.drain} != {n.source, n.drain} or not split_pads(p.width, n.width, tech, template):
                continue
            offers.append(split_column(p, n))
            for column in (p_column, n_column):
                for finger in fingers_of(column):
                    if len(fingers_of(column)) == 2 and finger not in (p, n):
                        single = Column(gate=finger.gate, length=finger.length, **{finger.kind: finger})
                        if all(fingers_of(c) != [finger] for c in singles):
                            singles.append(single)
    for p_single in singles:
        for n_single in singles:
            p, n = p_single.p, n_single.n
            if p is None or n is None or p_single.n is not None or n_single.p is not None:
                continue
            if (p.name, n.name) in {(o.p.name, o.n.name) for o in offers}:
                continue
            if p.gate == n.gate and p.length == n.length:
                offers.append(Column(gate=p.gate, length=p.length, n=n, p=p))
            elif split_pads(p.width, n.width, tech, template):
                offers.append(split_column(p, n))
    extra = [c for c in singles if all(c is not d for d in columns)]
    return extra + offers


def terminal_counts(columns, ports):
    counts = {}
    for column in columns:
        for kind in KINDS:
            finger = column.row(kind)
            if finger is None:
                continue
            for net in (finger.source, finger.drain):
                counts[net] = counts.get(net, 0) + 1
        for _, net, _ in column.gates():
            counts[net] = counts.get(net, 0) + 2
    for net in ports:
        counts[net] = counts.get(net, 0) + 2
    return counts


def needs_contact(net, counts):
    """A diffusion shared by exactly its two fingers, on a net seen nowhere else, stays bare."""
    return net in SUPPLIES or counts.get(net, 0) != 2


def row_gap(spacing, left_column, right_column, kind, left_net, right_net, counts, template):
    """Least gate-centre distance in one row for a given pair of facing terminals."""
    left = left_column.row(kind)
    right = right_column.row(kind)
    if left is None and right is None:
        return 0
    if left is None:
        return right.length // 2 + spacing.empty + pad_half(left_column, template)
    if right is None:
        return left.length // 2 + spacing.empty + pad_half(right_column, template)
    half = (left.length + right.length) // 2
    if left_net != right_net:
        return half + spacing.broken
    if needs_contact(left_net, counts):
        return half + spacing.contacted_shared
    if left.width != right.width:
        return half + spacing.uncontacted_stepped
    return half + spacing.uncontacted


def finger_pitch(device, tech, template):
    """Least gate-centre distance between two fingers in one row, whatever lies between them."""
    spacing = Spacing.from_rules(tech, template)
    return device.length + min(spacing.poly, spacing.uncontacted, spacing.contacted_shared)


def poly_gap(spacing, left_column, right_column, template):
    return spacing.poly + max(
        pad_half(left_column, template) + right_column.length // 2,
        left_column.length // 2 + pad_half(right_column, template),
    )


def end_extent(spacing, column, template):
    """Distance from a gate centre to the cell edge when the column is first or last."""
    reach = pad_half(column, template) + spacing.edge_poly
    if column.n is not None:
        reach = max(reach, column.length // 2 + spacing.edge_activ)
    if column.p is not None:
        reach = max(reach, column.length // 2 + spacing.edge_pmos)
    return reach


def gap_tables(nodes, counts, spacing, template, apart=frozenset()):
    """For every ordered pair of nodes, the poly gap and each row's gap by orientation of the facing fingers."""
    tables = {}
    for i, left_column in enumerate(nodes):
        for j, right_column in enumerate(nodes):
            if i == j or (i, j) in apart:
                continue
            rows = {}
            for kind in KINDS:
                left, right = left_column.row(kind), right_column.row(kind)
                table = {}
                for left_flip in (False, True):
                    for right_flip in (False, True):
                        left_net = None if left is None else (left.source if left_flip else left.drain)
                        right_net = None if right is None else (right.drain if right_flip else right.source)
                        table[(left_flip, right_flip)] = row_gap(
                            spacing, left_column, right_column, kind, left_net, right_net, counts, template
                        )
                rows[kind] = table
            tables[(i, j)] = (poly_gap(spacing, left_column, right_column, template), rows)
    return tables


@dataclass
class Nodes:
    """The columns that placement may use: every column, and the columns on offer beside them.

    Every finger is covered by exactly one used node, so each finger with more than one
    node that holds it makes a group of which one is used.
    """

    columns: list
    groups: list
    apart: frozenset

    @classmethod
    def of(cls, columns, tech, template, split=True):
        nodes = list(columns) + (split_offers(columns, tech, template) if split else [])
        holders = {}
        for index, column in enumerate(nodes):
            for finger in fingers_of(column):
                holders.setdefault((finger.name, finger.kind), []).append(index)
        groups = sorted(group for group in holders.values() if len(group) > 1)
        apart = {(a, b) for group in groups for a in group for b in group if a != b}
        return cls(columns=nodes, groups=groups, apart=frozenset(apart))

    def optional(self):
        return sorted({i for group in self.groups for i in group})


FORBIDDEN = 10**9

# Each net over the free tracks at a gap weighs as much as this many Metal2 pitches of span
DEMAND_WEIGHT = 2


def free_tracks(column, template):
    """Metal1 tracks that cross the gap right of a column past its contact strips.

    A strip's own net runs out along its strip, so each strip gives one track back.
    """
    free = 7
    for kind in KINDS:
        finger = column.row(kind)
        if finger is not None:
            low, high = band(kind, finger.width, template)
            free -= len(contact_tracks(low, high, template)) - 1
    return free


def assignment(cost):
    """The least total of a perfect assignment of rows to columns (Hungarian method)."""
    size = len(cost)
    u, v = [0] * (size + 1), [0] * (size + 1)
    match, way = [0] * (size + 1), [0] * (size + 1)
    for row in range(1, size + 1):
        match[0] = row
        column = 0
        least = [float("inf")] * (size + 1)
        used = [False] * (size + 1)
        while True:
            used[column] = True
            here, delta, following = match[column], float("inf"), 0
            for j in range(1, size + 1):
                if used[j]:
                    continue
                reduced = cost[here - 1][j - 1] - u[here] - v[j]
                if reduced < least[j]:
                    least[j], way[j] = reduced, column
                if least[j] < delta:
                    delta, following = least[j], j
            for j in range(size + 1):
                if used[j]:
                    u[match[j]] += delta
                    v[j] -= delta
                else:
                    least[j] -= delta
            column = following
            if match[column] == 0:
                break
        while column:
            previous = way[column]
            match[column] = match[previous]
            column = previous
    return sum(cost[match[j] - 1][j - 1] for j in range(1, size + 1))


def width_bound(columns, ports, tech, template, split=True):
    """A lower bound on the placed width, from the gap tables alone and without a solver.

    Every column but the last pays at least its cheapest gap to any column that may follow
    it, and every column but the first its cheapest gap from any that may come before. A
    column on offer pays its gap in equal parts for the fingers it takes in. The two
    cheapest end extents close the row.
    """
    if not columns:
        raise PlacementError("no devices to place")
    spacing = Spacing.from_rules(tech, template)
    counts = terminal_counts(columns, ports)
    nodes = Nodes.of(columns, tech, template, split)
    # the ordinary columns come first among the nodes and share no finger, so their gaps are in this table too
    tables = gap_tables(nodes.columns, counts, spacing, template, nodes.apart)
    ends = sorted(end_extent(spacing, c, template) for c in nodes.columns)
    if len(columns) == 1:
        return 2 * ends[0]

    def least(poly, rows):
        return max([poly] + [min(table.values()) for table in rows.values()])

    best = 0
    for side in (0, 1):
        cheapest = {}
        for pair, (poly, rows) in tables.items():
            here = pair[side]
            gap = least(poly, rows)
            cheapest[here] = min(cheapest.get(here, gap), gap)
        for i in range(len(nodes.columns)):
            cheapest.setdefault(i, 0)
        grouped = set(nodes.optional())
        total = sum(gap for i, gap in cheapest.items() if i not in grouped)
        for group in nodes.groups:
            total += min(cheapest[i] / len(fingers_of(nodes.columns[i])) for i in group)
        total -= max(cheapest.values())
        best = max(best, total + ends[0] + ends[1])

    # Each row alone holds the same fingers however the columns pair. Its fingers and the
    # row's two ends form a cycle, and the cheapest assignment of a successor to every
    # finger bounds that cycle from below.
    for kind in KINDS:
        members = [i for i, c in enumerate(columns) if c.row(kind) is not None]
        edge = spacing.edge_activ if kind == "n" else spacing.edge_pmos
        size = len(members) + 1
        cost = [[0] * size for _ in range(size)]
        for a, i in enumerate(members):
            reach = columns[i].row(kind).length // 2 + edge
            cost[a][size - 1] = cost[size - 1][a] = reach
            for b, j in enumerate(members):
                cost[a][b] = min(tables[(i, j)][1][kind].values()) if i != j else FORBIDDEN
        cost[size - 1][size - 1] = FORBIDDEN
        if members:
            best = max(best, assignment(cost))
    return int(-(-best // 1))


def place(columns, ports, tech, template, work_limit=20.0, seed=1, log=print, split=True):
    if not columns:
        raise PlacementError("no devices to place")
    spacing = Spacing.from_rules(tech, template)
    counts = terminal_counts(columns, ports)
    nodes = Nodes.of(columns, tech, template, split)
    count = len(nodes.columns)
    optional = nodes.optional()
    span = sum(2 * end_extent(spacing, c, template) + spacing.broken + c.length * 2 for c in columns)
    tables = gap_tables(nodes.columns, counts, spacing, template, nodes.apart)
    if len(nodes.columns) > len(columns):
        log(f"place: {len(nodes.columns) - len(columns)} columns on offer beside the ordinary ones")

    def build_model():
        model = cp_model.CpModel()
        flip = [{k: model.NewBoolVar(f"flip{i}{k}") for k in KINDS} for i in range(count)]
        visit = [True] * count
        for i in optional:
            visit[i] = model.NewBoolVar(f"visit{i}")
        for group in nodes.groups:
            model.AddExactlyOne([visit[i] for i in group])
        arcs, gaps, firsts, lasts = {}, {}, [], []
        circuit = []
        for i in range(count):
            first = model.NewBoolVar(f"first{i}")
            last = model.NewBoolVar(f"last{i}")
            firsts.append(first)
            lasts.append(last)
            circuit += [(count, i, first), (i, count, last)]
            if i in optional:
                circuit.append((i, i, visit[i].Not()))
        for (i, j), (poly, rows) in tables.items():
            arc = model.NewBoolVar(f"arc{i}_{j}")
            arcs[(i, j)] = arc
            circuit.append((i, j, arc))
            least = max([poly] + [min(t.values()) for t in rows.values()])
            most = max([poly] + [max(t.values()) for t in rows.values()])
            gap = model.NewIntVar(0, most, f"gap{i}_{j}")
            gaps[(i, j)] = gap
            model.Add(gap >= least).OnlyEnforceIf(arc)
            model.Add(gap == 0).OnlyEnforceIf(arc.Not())
            for kind, table in rows.items():
                for (left_flip, right_flip), value in table.items():
                    if value <= least:
                        continue
                    literals = [
                        arc,
                        flip[i][kind] if left_flip else flip[i][kind].Not(),
                        flip[j][kind] if right_flip else flip[j][kind].Not(),
                    ]
                    model.Add(gap >= value).OnlyEnforceIf(literals)
        model.AddCircuit(circuit)

        # a mirrored row is the same placement, so the lower index goes first
        for i in range(count):
            for j in range(i):
                model.AddBoolOr([firsts[i].Not(), lasts[j].Not()])

        # symmetric fingers gain nothing from a flip
        for i, column in enumerate(nodes.columns):
            for kind in KINDS:
                finger = column.row(kind)
                if finger is None or finger.source == finger.drain:
                    model.Add(flip[i][kind] == 0)

        width = (
            sum(gaps.values())
            + sum(end_extent(spacing, nodes.columns[i], template) * (firsts[i] + lasts[i]) for i in range(count))
        )
        return model, flip, visit, arcs, gaps, firsts, lasts, width

    def solve(model, stage, must=True):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = work_limit
        status = solver.Solve(model)
        name = solver.StatusName(status)
        log(f"place {stage}: {name}, objective {solver.ObjectiveValue():.0f}, work {solver.deterministic_time:.2f}")
        if must and status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlacementError(f"placement {stage} found no solution ({name})")
        return solver, name

    def value(solver, literal):
        return True if literal is True else bool(solver.Value(literal))

    # stage 1: width
    model, flip, visit, arcs, gaps, firsts, lasts, width = build_model()
    model.Minimize(width)
    solver, status_width = solve(model, "width")
    best_width = round(solver.ObjectiveValue())
    work = solver.deterministic_time
    hint_arcs = {key: solver.Value(arc) for key, arc in arcs.items()}
    hint_firsts = [solver.Value(f) for f in firsts]
    hint_flips = [{k: solver.Value(f[k]) for k in KINDS} for f in flip]
    hint_visits = {i: value(solver, visit[i]) for i in optional}
    hint_x = [0] * count
    following = {i: j for (i, j), arc in arcs.items() if solver.Value(arc)}
    here = next(i for i in range(count) if hint_firsts[i])
    hint_x[here] = end_extent(spacing, nodes.columns[here], template)
    while here in following:
        hint_x[following[here]] = hint_x[here] + solver.Value(gaps[(here, following[here])])
        here = following[here]
    order = [(i, hint_flips[i]) for i in range(count) if value(solver, visit[i])]

    # stage 2: net spans at that width
    model, flip, visit, arcs, gaps, firsts, lasts, width = build_model()
    model.Add(width <= best_width)
    x = [model.NewIntVar(0, span, f"x{i}") for i in range(count)]
    for i in range(count):
        model.Add(x[i] == end_extent(spacing, nodes.columns[i], template)).OnlyEnforceIf(firsts[i])
        model.Add(x[i] + end_extent(spacing, nodes.columns[i], template) <= best_width).OnlyEnforceIf(lasts[i])
    for (i, j), arc in arcs.items():
        model.Add(x[j] - x[i] >= gaps[(i, j)]).OnlyEnforceIf(arc)
    for key, arc in arcs.items():
        model.AddHint(arc, hint_arcs[key])
    for i in range(count):
        model.AddHint(firsts[i], hint_firsts[i])
        for kind in KINDS:
            model.AddHint(flip[i][kind], hint_flips[i][kind])
    for i in optional:
        model.AddHint(visit[i], hint_visits[i])
    for i in range(count):
        model.AddHint(x[i], hint_x[i])
    spans = []
    nets = {}
    for i, column in enumerate(nodes.columns):
        for _, net, _ in column.gates():
            nets.setdefault(net, set()).add(i)
        for kind in KINDS:
            finger = column.row(kind)
            if finger is not None:
                for net in (finger.source, finger.drain):
                    if net not in SUPPLIES:
                        nets.setdefault(net, set()).add(i)
    crossing = {i: [] for i in range(count)}
    for net, members in sorted(nets.items()):
        if len(members) < 2:
            continue
        low = model.NewIntVar(0, span, f"low_{net}")
        high = model.NewIntVar(0, span, f"high_{net}")
        for i in members:
            enforce = [] if visit[i] is True else [visit[i]]
            model.Add(low <= x[i]).OnlyEnforceIf(enforce)
            model.Add(high >= x[i]).OnlyEnforceIf(enforce)
        spans.append(high - low)

        # the net crosses the gap right of column i when it reaches both sides of it
        for i in range(count):
            left = model.NewBoolVar("")
            right = model.NewBoolVar("")
            model.Add(low > x[i]).OnlyEnforceIf(left.Not())
            model.Add(high <= x[i]).OnlyEnforceIf(right.Not())
            across = model.NewBoolVar("")
            model.Add(across >= left + right - 1)
            crossing[i].append(across)

    # routing demand against the Metal1 tracks that the contact strips leave free
    overflow = []
    for i, column in enumerate(nodes.columns):
        free = free_tracks(column, template)
        if len(crossing[i]) <= free:
            continue
        excess = model.NewIntVar(0, len(crossing[i]), f"excess{i}")
        enforce = [] if visit[i] is True else [visit[i]]
        model.Add(excess >= sum(crossing[i]) - free).OnlyEnforceIf(enforce)
        overflow.append(excess)
    if spans or overflow:
        model.Minimize(sum(spans) + DEMAND_WEIGHT * template.m2_pitch * sum(overflow))
    solver, status_span = solve(model, "span", must=False)
    if status_span not in ("OPTIMAL", "FEASIBLE"):
        # The width stage's order is a placement too, so a span stage that runs out of
        # work before its first solution keeps that order.
        log("place: span stage found no solution within its work, so the width stage's order stands")
        placed = [PlacedColumn(column=nodes.columns[i], x=hint_x[i], flip={k: bool(f[k]) for k in KINDS})
                  for i, f in order]
    else:
        if overflow:
            log(f"place: routing demand over the free tracks by {sum(solver.Value(v) for v in overflow)} nets in all")
        placed = [
            PlacedColumn(column=nodes.columns[i], x=solver.Value(x[i]),
                         flip={k: bool(solver.Value(flip[i][k])) for k in KINDS})
            for i in range(count) if value(solver, visit[i])
        ]
    work += solver.deterministic_time
    placed.sort(key=lambda p: p.x)
    splits = sum(p.column.split for p in placed)
    if splits:
        log(f"place: {splits} split columns used")
    status = "optimal" if status_width == status_span == "OPTIMAL" else "feasible, not proven optimal"
    contacted = {net: needs_contact(net, counts) for net in counts}
    result = Placement(width=0, columns=placed, status=status, work=work, contacted=contacted, used=best_width)
    return centre(result, template)


def centre(placement, template):
    """Rounds the used width up to whole sites and centres the columns in it."""
    sites = -(-placement.used // template.site_width)
    placement.width = sites * template.site_width
    shift = (placement.width - placement.used) // 2
    for p in placement.columns:
        p.x += shift - placement.shift
    placement.shift = shift
    return placement


def spread(placement, extra, template, where=None):
    """A copy with extra room at every gap that no bare shared diffusion bridges.

    Where routing fails at the least width, the columns move apart at the diffusion
    breaks and contacted junctions, which opens columns for Metal1 and Metal2 between them.
    Given spans of x, only the gaps inside them open.
    """
    columns = [PlacedColumn(column=p.column, x=p.x, flip=dict(p.flip)) for p in placement.columns]
    moved = 0
    for left, right in zip(placement.columns, columns[1:]):
        bare = any(
            left.finger(kind) is not None and right.finger(kind) is not None
            and left.right(kind) == right.left(kind) and not placement.contacted.get(left.right(kind), True)
            for kind in KINDS
        )
        middle = (left.x + right.x) // 2
        if not bare and (where is None or any(low <= middle <= high for low, high in where)):
            moved += extra
        right.x += moved
    result = Placement(
        width=0, columns=columns, status=placement.status, work=placement.work,
        contacted=placement.contacted, used=placement.used + moved, shift=placement.shift,
    )
    return centre(result, template)
