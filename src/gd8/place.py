"""Transistor placement: CP-SAT orders the device columns and picks each finger's orientation.

Neighbouring fingers share a diffusion where their facing terminals are on one net, which
saves a contact and a diffusion break. The model is a Hamiltonian path over the columns
(AddCircuit with a dummy end node) whose arcs carry the gap that their orientations need.
It first minimises the cell width, then keeps that width, adds the gate positions and
minimises the summed horizontal span of every net, starting from the first solution.
"""

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from gd8.netlist import SUPPLIES

KINDS = ("n", "p")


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


def terminal_counts(columns, ports):
    counts = {}
    for column in columns:
        for kind in KINDS:
            finger = column.row(kind)
            if finger is None:
                continue
            for net in (finger.source, finger.drain):
                counts[net] = counts.get(net, 0) + 1
        counts[column.gate] = counts.get(column.gate, 0) + 2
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
    half = (left_column.length + right_column.length) // 2
    if left is None and right is None:
        return 0
    if left is None:
        return right_column.length // 2 + spacing.empty + pad_half(left_column, template)
    if right is None:
        return left_column.length // 2 + spacing.empty + pad_half(right_column, template)
    if left_net != right_net:
        return half + spacing.broken
    if needs_contact(left_net, counts):
        return half + spacing.contacted_shared
    if left.width != right.width:
        return half + spacing.uncontacted_stepped
    return half + spacing.uncontacted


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


def place(columns, ports, tech, template, work_limit=20.0, seed=1, log=print):
    if not columns:
        raise PlacementError("no devices to place")
    spacing = Spacing.from_rules(tech, template)
    counts = terminal_counts(columns, ports)
    count = len(columns)
    span = sum(2 * end_extent(spacing, c, template) + spacing.broken + c.length * 2 for c in columns)

    # the gap of every ordered pair for each orientation of its facing fingers
    tables = {}
    for i in range(count):
        for j in range(count):
            if i == j:
                continue
            rows = {}
            for kind in KINDS:
                left, right = columns[i].row(kind), columns[j].row(kind)
                table = {}
                for left_flip in (False, True):
                    for right_flip in (False, True):
                        left_net = None if left is None else (left.source if left_flip else left.drain)
                        right_net = None if right is None else (right.drain if right_flip else right.source)
                        table[(left_flip, right_flip)] = row_gap(
                            spacing, columns[i], columns[j], kind, left_net, right_net, counts, template
                        )
                rows[kind] = table
            tables[(i, j)] = (poly_gap(spacing, columns[i], columns[j], template), rows)

    def build_model():
        model = cp_model.CpModel()
        flip = [{k: model.NewBoolVar(f"flip{i}{k}") for k in KINDS} for i in range(count)]
        arcs, gaps, firsts, lasts = {}, {}, [], []
        circuit = []
        for i in range(count):
            first = model.NewBoolVar(f"first{i}")
            last = model.NewBoolVar(f"last{i}")
            firsts.append(first)
            lasts.append(last)
            circuit += [(count, i, first), (i, count, last)]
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
        for i, column in enumerate(columns):
            for kind in KINDS:
                finger = column.row(kind)
                if finger is None or finger.source == finger.drain:
                    model.Add(flip[i][kind] == 0)

        width = (
            sum(gaps.values())
            + sum(end_extent(spacing, columns[i], template) * (firsts[i] + lasts[i]) for i in range(count))
        )
        return model, flip, arcs, gaps, firsts, lasts, width

    def solve(model, stage):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = work_limit
        status = solver.Solve(model)
        name = solver.StatusName(status)
        log(f"place {stage}: {name}, objective {solver.ObjectiveValue():.0f}, work {solver.deterministic_time:.2f}")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlacementError(f"placement {stage} found no solution ({name})")
        return solver, name

    # stage 1: width
    model, flip, arcs, gaps, firsts, lasts, width = build_model()
    model.Minimize(width)
    solver, status_width = solve(model, "width")
    best_width = round(solver.ObjectiveValue())
    work = solver.deterministic_time
    hint_arcs = {key: solver.Value(arc) for key, arc in arcs.items()}
    hint_firsts = [solver.Value(f) for f in firsts]
    hint_flips = [{k: solver.Value(f[k]) for k in KINDS} for f in flip]

    # stage 2: net spans at that width
    model, flip, arcs, gaps, firsts, lasts, width = build_model()
    model.Add(width <= best_width)
    x = [model.NewIntVar(0, span, f"x{i}") for i in range(count)]
    for i in range(count):
        model.Add(x[i] == end_extent(spacing, columns[i], template)).OnlyEnforceIf(firsts[i])
        model.Add(x[i] + end_extent(spacing, columns[i], template) <= best_width).OnlyEnforceIf(lasts[i])
    for (i, j), arc in arcs.items():
        model.Add(x[j] - x[i] >= gaps[(i, j)]).OnlyEnforceIf(arc)
    for key, arc in arcs.items():
        model.AddHint(arc, hint_arcs[key])
    for i in range(count):
        model.AddHint(firsts[i], hint_firsts[i])
        for kind in KINDS:
            model.AddHint(flip[i][kind], hint_flips[i][kind])
    spans = []
    nets = {}
    for i, column in enumerate(columns):
        nets.setdefault(column.gate, set()).add(i)
        for kind in KINDS:
            finger = column.row(kind)
            if finger is not None:
                for net in (finger.source, finger.drain):
                    if net not in SUPPLIES:
                        nets.setdefault(net, set()).add(i)
    for net, members in sorted(nets.items()):
        if len(members) < 2:
            continue
        low = model.NewIntVar(0, span, f"low_{net}")
        high = model.NewIntVar(0, span, f"high_{net}")
        for i in members:
            model.Add(low <= x[i])
            model.Add(high >= x[i])
        spans.append(high - low)
    if spans:
        model.Minimize(sum(spans))
    solver, status_span = solve(model, "span")
    work += solver.deterministic_time

    placed = [
        PlacedColumn(column=columns[i], x=solver.Value(x[i]), flip={k: bool(solver.Value(flip[i][k])) for k in KINDS})
        for i in range(count)
    ]
    placed.sort(key=lambda p: p.x)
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
