"""Metal1 and Metal2 routing inside a cell: candidate routes, a CP-SAT selection, and windows where it fails.

The negotiated router proposes a few legal routes for each net, and CP-SAT picks one per
net with no clash between nets and at least two access points on every pin. Where no
choice exists, a relaxed selection shows where the clashes are, and CP-SAT routes again
on the grid's elements inside a window around them, with the rest held, widening the
window step by step. Every solve has one worker, a fixed seed and a limit on its work.
"""

from gd8 import access, candidates as candidatesmod, repair, selection
from gd8.grid import (  # noqa: F401  (names that callers take from here)
    SPACING_RULES, Element, Routing, RoutingError, pad_shift, prepare, relation,
)
from gd8.netlist import SUPPLIES

# Window margins in Metal2 pitches, and which nets a window frees: only the nets at
# fault, those nets over the whole cell, or every net inside the window
WINDOW_STEPS = ((1, "culprits"), (2, "released"), (4, "all"), (None, "all"))
SELECTION_WORK = 20.0
RELAXED_WORK = 5.0
WINDOW_WORK = 20.0


def route(geometry, tech, template, ports, work_limit=60.0, seed=1, log=print):
    spent = [0.0]
    try:
        return route_cell(geometry, tech, template, ports, work_limit, seed, log, spent)
    except RoutingError as error:
        error.work += spent[0]
        raise


def route_cell(geometry, tech, template, ports, work_limit, seed, log, spent):
    problem = prepare(geometry, tech, template, ports)
    log(f"route: {len(problem.elements)} elements, {len(problem.relations)} pairs, {len(problem.nets)} nets")

    # Candidates negotiated with the pins' access points held route most cells sooner and
    # narrower, but some only without, so a width that the first fails is tried again.
    try:
        return attempt(problem, tech, template, work_limit, seed, log, spent, reserve=True)
    except RoutingError as error:
        first = spent[0] + error.work
        if first >= work_limit:
            raise
        log(f"route: {error}; negotiating again without holding access points")
        spent[0] = 0.0
        try:
            routing = attempt(problem, tech, template, work_limit - first, seed, log, spent, reserve=False)
        except RoutingError as again:
            if again.spans is None:
                again.spans = error.spans
            again.work += first
            raise again from None
        routing.work += first
        return routing


def attempt(problem, tech, template, work_limit, seed, log, spent, reserve):
    """Candidates, the selection, and windows where it has no answer; spent[0] follows the work."""
    elements = problem.elements
    found, _ = candidatesmod.build(problem, tech, template, log, reserve)
    pairs = selection.clashing_pairs(found)
    log(f"route: {sum(len(g) for g in found.values())} candidates, {len(pairs)} clashing pairs")

    # strict selection, where every net has a legal candidate
    illegal = sorted(net for net, group in found.items() if not group[0].legal)
    if illegal:
        log(f"route: no legal candidate for {', '.join(illegal)}")
        picked = selection.Selection(chosen=None, status="INFEASIBLE", work=0.0, objective=None, clashes=[], access={})
    else:
        picked = selection.select(problem, found, min(work_limit, SELECTION_WORK), seed, pairs=pairs)
        log(f"route selection: {picked.status}, objective {picked.objective}, work {picked.work:.2f}")
    work = picked.work
    spent[0] = work
    rounds = 1
    if picked.chosen is not None:
        used = [(elements[i], net) for net, k in sorted(picked.chosen.items()) for i in sorted(found[net][k].elements)]
        status = "optimal" if picked.status == "OPTIMAL" else "feasible, not proven optimal"
        objective = picked.objective
    elif picked.status != "INFEASIBLE":
        raise RoutingError(f"selection found no choice within its work ({picked.status})")
    else:
        used, window_work, windows = by_windows(problem, found, pairs, work_limit - work, seed, log)
        work += window_work
        spent[0] = work
        rounds += windows
        status = "window"
        objective = None

    check_access(problem, used, tech, template, log)
    fixed = [e for e in elements if e.kind in ("rail", "strip", "gate")]
    return Routing(used=used, fixed=fixed, status=status, work=work, rounds=rounds,
                   objective=objective if objective is not None else 0.0)


def by_windows(problem, found, pairs, budget, seed, log):
    """A routing from the relaxed selection with its faults rerouted in ever wider windows."""
    elements = problem.elements
    if budget <= 0:
        raise RoutingError("the work budget is spent before the relaxed selection")
    relaxed = selection.select(problem, found, min(budget, RELAXED_WORK), seed, relaxed=True, pairs=pairs)
    spent = relaxed.work
    if relaxed.chosen is None:
        raise RoutingError(f"relaxed selection found no choice ({relaxed.status})", spent)
    log(f"route relaxed selection: {len(relaxed.clashes)} clashes, access {relaxed.access}, work {relaxed.work:.2f}")

    # where the faults are
    chosen = {net: found[net][k] for net, k in relaxed.chosen.items()}
    faults = []
    culprits = set()
    for first, second in relaxed.clashes:
        culprits |= {first[0], second[0]}
        a, b = found[first[0]][first[1]], found[second[0]][second[1]]
        for index in a.elements:
            partners = {o for o, _, _ in problem.partners.get(index, [])} | {index}
            for other in partners & b.elements:
                ends = extent(elements[index]) + extent(elements[other])
                faults.append((min(ends), max(ends)))
    for net, candidate in chosen.items():
        if relaxed.access.get(net, selection.MIN_ACCESS) < selection.MIN_ACCESS or not candidate.legal:
            culprits.add(net)
            own = [i for i, n in problem.fixed_net.items() if n == net and elements[i].kind != "rail"]
            ends = [x for index in list(candidate.elements) + own for x in extent(elements[index])]
            if ends:
                faults.append((min(ends), max(ends)))
    if not faults:
        raise RoutingError("relaxed selection shows no fault, yet the strict one found none", spent)

    # windows around each group of faults, widened together
    pitch = problem.grid.template.m2_pitch
    width = problem.grid.width
    tried = []
    windows = 0
    for margin, scope in WINDOW_STEPS:
        spans = [(0, width)] if margin is None else merge(faults, margin * pitch, width)
        released = culprits if scope == "released" else set()
        if (spans, scope) in tried:
            continue
        tried.append((spans, scope))
        held = {}
        for net, candidate in chosen.items():
            if net in released:
                continue
            for index in candidate.elements:
                if not repair.inside(elements[index], spans) or (scope != "all" and net not in culprits):
                    held[index] = net
        hint = {(net, index) for net, candidate in chosen.items() for index in candidate.elements}
        left = min(budget - spent, WINDOW_WORK)
        if left <= 0:
            break
        windows += 1
        try:
            used, work, _, _ = repair.window(problem, held, spans, left, seed, log, hint, released)
        except repair.WindowFailed as error:
            spent += error.work
            log(f"route: {error}")
            # A wider window is a larger search, and in our benchmark runs none found a routing
            # where a narrower one had spent its work without, so the width is given up.
            if error.searched:
                break
            continue
        spent += work
        return used, spent, windows
    raise RoutingError("no window found a routing within the work budget", spent, merge(faults, pitch, width))


def merge(faults, margin, width):
    """Fault extents widened by the margin, with overlapping ones joined, inside the cell."""
    spans = []
    for low, high in sorted((max(lo - margin, 0), min(hi + margin, width)) for lo, hi in faults):
        if spans and low <= spans[-1][1]:
            spans[-1] = (spans[-1][0], max(spans[-1][1], high))
        else:
            spans.append((low, high))
    return spans


def extent(element):
    rects = [r for rs in element.shapes.values() for r in rs]
    return [min(r[0] for r in rects), max(r[2] for r in rects)]


def check_access(problem, used, tech, template, log):
    """Every pin keeps at least two reachable access points in the routing as drawn."""
    rules = access.rules(tech, template)
    xs = template.m2_tracks(problem.grid.width)
    ys = [template.tracks[k] for k in range(1, 8)]
    metal1, metal2, vias = {}, {}, []
    for element in problem.elements:
        if element.kind == "strip":
            metal1.setdefault(element.net, []).extend(element.shapes["Metal1"])
    for element, net in used:
        metal1.setdefault(net, []).extend(element.shapes.get("Metal1", []))
        metal2.setdefault(net, []).extend(element.shapes.get("Metal2", []))
        vias.extend(element.shapes.get("Via1", []))
    counts = {}
    for net in problem.pin_nets():
        others = [r for n, rects in metal2.items() if n != net for r in rects]
        counts[net] = len(access.points(metal1.get(net, []), xs, ys, others, vias, rules))
    log("route: access points " + ", ".join(f"{net} {count}" for net, count in sorted(counts.items())))
    short = [net for net, count in sorted(counts.items()) if count < selection.MIN_ACCESS and net not in SUPPLIES]
    if short:
        raise RoutingError(f"pins {', '.join(short)} have fewer than {selection.MIN_ACCESS} access points")
    return counts
