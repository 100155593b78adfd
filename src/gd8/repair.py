"""CP-SAT routes again inside a window of the cell, with every element outside it held.

The window model is the element model of the whole cell cut down to one span of x: an
element inside the window may carry any net that its place allows, and an element
outside keeps the net that the relaxed selection gave it, or none. An integer flow joins
each net's terminals through both. After each solve, pieces of a net that reach none of
its terminals are dropped, and minimum-area and spacing faults inside a net come back as
cuts for another round.
"""

import klayout.db as kdb
from ortools.sat.python import cp_model

from gd8 import access
from gd8.grid import AREA_RULES, SPACING_RULES, confine, map_end, spacing_rule
from gd8.netlist import SUPPLIES
from gd8.tech import UNIT_NM
from gd8.selection import ACCESS_CAP, ACCESS_REWARD, MIN_ACCESS

CUT_ROUNDS = 30
CUT_WORK = 5.0


class WindowFailed(Exception):
    """A window with no routing; searched is set where its first round spent all its work on the search."""

    def __init__(self, message, work=0.0, searched=False):
        super().__init__(message)
        self.work = work
        self.searched = searched


def access_points(model, use, nets_of, net, landings, table):
    """One literal per access point of a pin net, true only where the point is reachable."""
    points = []
    for point, indices in sorted(landings.items()):
        here = [use[(net, i)] for i in indices if (net, i) in use]
        if not here:
            continue
        crowd, stripes = table[point]
        landed = model.NewBoolVar("")
        model.Add(landed <= sum(here))
        for index in crowd:
            if (net, index) in use:
                model.Add(landed + use[(net, index)] <= 1)
        options = []
        for stripe in stripes:
            option = model.NewBoolVar("")
            model.AddImplication(option, landed)
            for index in crowd | stripe:
                for other in nets_of.get(index, []):
                    if other == net:
                        continue
                    var = use[(other, index)]
                    if isinstance(var, int):
                        model.Add(option == 0)
                    else:
                        model.AddImplication(option, var.Not())
            options.append(option)
        point_var = model.NewBoolVar("")
        model.Add(point_var <= sum(options))
        points.append(point_var)
    return points


def inside(element, spans):
    rects = [r for rs in element.shapes.values() for r in rs]
    low, high = min(r[0] for r in rects), max(r[2] for r in rects)
    return any(high >= span[0] and low <= span[1] for span in spans)


def window(problem, held, spans, work_limit, seed=1, log=print, hint=(), released=()):
    """The used (element, net) pairs of a routing with the window spans rerouted, and the work spent.

    held maps element indices outside the window to their net. A released net may also
    take any element outside the window that is not held. Raises WindowFailed when the
    window finds no routing within its work.
    """
    grid = problem.grid
    geometry = grid.geometry
    elements = problem.elements
    tech = grid.tech
    nets = problem.nets
    ports = problem.ports
    terminals = problem.terminals
    strip_nodes = problem.strip_nodes
    node_index = problem.node_index
    relations = problem.relations

    fixed_net = dict(problem.fixed_net)
    allowed = {}
    for index, element in enumerate(elements):
        if index in fixed_net:
            continue
        if index in held:
            fixed_net[index] = held[index]
        elif inside(element, spans):
            allowed[index] = set(problem.allowed[index])
        elif released:
            allowed[index] = set(problem.allowed[index]) & set(released)
    confine(allowed, relations, fixed_net)

    net_number = {net: k + 1 for k, net in enumerate(nets)}
    incident = {}
    for index, element in enumerate(elements):
        if element.kind == "edge" and (index in allowed or index in fixed_net):
            for end in element.ends:
                incident.setdefault(end, []).append(index)
    # Via1 landings by access point: a landing pad, or the Metal1 of a Via1
    table = problem.access_table(access.rules(tech, grid.template))
    landings = {}
    for index, element in enumerate(elements):
        if element.kind == "land" or element.key[0] == "via":
            point = (element.key[1], grid.template.tracks[element.key[2]])
            landings.setdefault(point, []).append(index)

    cuts = []
    rounds = 0
    total_work = 0.0
    last = None
    while True:
        rounds += 1
        model = cp_model.CpModel()
        use = {}
        for index, element in enumerate(elements):
            if index in fixed_net:
                if element.kind not in ("rail", "strip", "gate"):
                    use[(fixed_net[index], index)] = 1
                continue
            for net in sorted(allowed.get(index, ())):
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
                if i not in occupied and j not in occupied:
                    continue
                # beside a fixed shape of its own net, an element needs a filler
                fixed, loose = (i, j) if j in occupied else (j, i)
                if kind == "apart" and fixed in fixed_net and (fixed_net[fixed], loose) in use:
                    net = fixed_net[fixed]
                    fill = [use[(net, b)] for b in bridges if (net, b) in use]
                    rule = spacing_rule(elements[i], elements[j], grid)
                    if not isinstance(use[(net, loose)], int):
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

        # overlapping cuts of one net
        for i, j, rule in problem.exclusive:
            for net in sorted(set(nets_of.get(i, [])) & set(nets_of.get(j, []))):
                model.Add(use[(net, i)] + use[(net, j)] <= 1).WithName(rule)

        # nodes follow their edges, and an edge or a landing needs its nodes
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
            if element.kind not in ("edge", "land"):
                continue
            for end in element.ends:
                for net in nets_of.get(index, []):
                    var = use[(net, index)]
                    if isinstance(var, int):
                        continue
                    if end in node_index:
                        node = use.get((net, node_index[end]))
                        if node is None:
                            model.Add(var == 0)
                        elif element.kind == "land" and not isinstance(node, int):
                            model.Add(var <= node)
                    elif element.kind == "land" and end not in strip_nodes:
                        model.Add(var == 0)

        # one gate contact per gate, or none where a poly jumper brings the gate its net
        jumpers = {}
        for i, e in enumerate(elements):
            if e.key[0] == "jump":
                for end in e.ends:
                    jumpers.setdefault(end[1], []).append(i)
        for gate in geometry.gates:
            pads = [use[(gate.net, i)] for i, e in enumerate(elements)
                    if e.key[0] == "pad" and e.column == gate.index and (gate.net, i) in use]
            borrowed = [i for i in jumpers.get(gate.index, []) if (gate.net, i) in use]
            if not pads and not borrowed:
                raise WindowFailed(f"gate {gate.index} ({gate.net}) has no legal contact position", total_work)
            held_pads = [p for p in pads if isinstance(p, int)]
            if held_pads:
                for pad in pads:
                    if not isinstance(pad, int):
                        model.Add(pad == 0)
            elif borrowed:
                model.AddAtMostOne(pads)
            else:
                model.AddExactlyOne(pads)

        # A gate contact's Metal1 and a Via1 landing on it stay under M1.d, so a used
        # contact needs a Metal1 wire at its node as well.
        for index, element in enumerate(elements):
            if element.key[0] != "pad":
                continue
            for net in nets_of.get(index, []):
                var = use[(net, index)]
                node = element.ends[1]
                wires = [use[(net, e)] for e in incident.get(node, [])
                         if elements[e].key[0] in ("h1", "h1w", "v1") and (net, e) in use]
                if not isinstance(var, int):
                    model.Add(var <= sum(wires)).WithName("M1.d")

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
                    raise WindowFailed(f"net {net}: terminal {terminal} has no reachable edge", total_work)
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

        # objective, with at least two access points on every pin
        terms = []
        for (net, index), var in use.items():
            element = elements[index]
            if element.cost and not isinstance(var, int):
                terms.append(element.cost * var)
        for net in problem.pin_nets():
            points = access_points(model, use, nets_of, net, landings, table)
            model.Add(sum(points) >= MIN_ACCESS).WithName("access")
            reward = model.NewIntVar(0, ACCESS_CAP, f"access_{net}")
            model.Add(reward <= sum(points))
            terms.append(-ACCESS_REWARD * reward)
        model.Minimize(sum(terms))
        # A round after the first starts from the whole of the last solution where the model
        # has the same variables, since a hint on the elements alone leaves the flows and
        # owners for the solver to find again.
        if last is not None and len(last) == len(model.Proto().variables):
            hint_all(model, last)
        else:
            for key, var in use.items():
                if not isinstance(var, int):
                    model.AddHint(var, key in hint)

        # A routing found at all matters more than its cost, so the first round stops at its
        # first routing, which may take all of the window's work, and then improves it from
        # that start for CUT_WORK. Later rounds start from the last one and have CUT_WORK each.
        where = ", ".join(f"{low * UNIT_NM / 1000:.2f} to {high * UNIT_NM / 1000:.2f}" for low, high in spans)
        first = rounds == 1
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = work_limit - total_work if first else CUT_WORK
        solver.parameters.stop_after_first_solution = first
        status = solver.Solve(model)
        total_work += solver.deterministic_time
        name = solver.StatusName(status)
        step = "first routing" if first else f"round {rounds}"
        log(f"route window {where} um, {step}: {name}, work {solver.deterministic_time:.2f}")
        if first and status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            hint_all(model, solver.ResponseProto().solution)
            better = cp_model.CpSolver()
            better.parameters.num_workers = 1
            better.parameters.random_seed = seed
            better.parameters.max_deterministic_time = CUT_WORK
            improved = better.Solve(model)
            total_work += better.deterministic_time
            log(f"route window {where} um, improved: {better.StatusName(improved)}, work {better.deterministic_time:.2f}")
            if improved in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                solver, status, name = better, improved, better.StatusName(improved)
        solved = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
        if not solved:
            raise WindowFailed(f"window found no routing ({name})", total_work,
                               searched=first and status == cp_model.UNKNOWN)

        last = list(solver.ResponseProto().solution)
        chosen = {key: (1 if isinstance(var, int) else solver.Value(var)) for key, var in use.items()}
        for key in floating(chosen, elements, terminals, strip_nodes):
            chosen[key] = 0
        used = [(elements[index], net) for (net, index), value in chosen.items() if value]
        new_cuts = (area_cuts(used, elements, grid, use, tech, strip_nodes)
                    + spacing_cuts(used, elements, grid, use, strip_nodes))
        if not new_cuts:
            break
        for rule, net, island, boundary, need in new_cuts:
            log(f"  cut {rule} on {net}: {len(island)} elements or {need} of {len(boundary)} more")
        if rounds >= CUT_ROUNDS:
            raise WindowFailed(f"cuts did not settle after {rounds} rounds", total_work)
        # A fault that comes back under a cut it already has cannot be cut away.
        again = [c for c in new_cuts if c in cuts]
        if again:
            rule, net = again[0][:2]
            raise WindowFailed(f"a {rule} cut on {net} came back in round {rounds}", total_work)
        cuts += new_cuts
        # The next round starts from this one, which the new cuts touch only near their faults.
        hint = {key for key, value in chosen.items() if value}

    return used, total_work, name, rounds


def hint_all(model, values):
    """Every variable of the model hinted, in the order of its proto, from one solution."""
    model.ClearHints()
    proto = model.Proto()
    proto.solution_hint.vars.extend(range(len(values)))
    proto.solution_hint.values.extend(values)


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
        elif element.kind == "land":
            root = find((net, map_end(element.ends[0], strip_nodes)))
        else:
            root = find((net, map_end(element.key, strip_nodes)))
        if root not in anchors and element.key not in strip_nodes:
            result.append((net, index))
    return result


def joints(element, strip_nodes):
    """The grid nodes an element stands on or joins."""
    if element.kind == "edge":
        return {map_end(end, strip_nodes) for end in element.ends}
    if element.kind == "land":
        return {map_end(element.ends[0], strip_nodes)}
    return {map_end(element.key, strip_nodes)}


def area_cuts(used, elements, grid, use, tech, strip_nodes):
    """Islands of one net on one metal that are under the kit's minimum area, with the edges that would grow them.

    Only an element that shares a grid node with the island counts as growing it. One that
    only touches its shape floats unless some other path joins it, and floating pieces are
    dropped after the solve, so counting it let the same island come back round after round.
    """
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
                nodes = set().union(*(joints(elements[i], strip_nodes) for i in island))
                boundary = []
                for i, e in enumerate(elements):
                    if e.kind not in ("edge", "land") or (net, i) not in use or i in island or layer not in e.shapes:
                        continue
                    if not joints(e, strip_nodes) & nodes:
                        continue
                    if any(not kdb.Region(kdb.Box(*r)).interacting(inside).is_empty() for r in e.shapes[layer]):
                        boundary.append(i)
                if not boundary:
                    raise WindowFailed(f"{net}: a {layer} island of {polygon.area()} units is under {rule} and cannot grow")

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


def spacing_cuts(used, elements, grid, use, strip_nodes):
    """Spacing and notch faults inside one net, each answered by a cut.

    A cut says that the elements on either side of the fault may not all stay unless one
    of the elements that would fill the gap joins them. As with islands, only a filler
    that shares a grid node with a side counts, since another would be dropped as floating.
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
                nodes = set().union(*(joints(elements[i], strip_nodes) for i in chosen))
                bridges = [
                    i for i, e in enumerate(elements)
                    if (net, i) in use and i not in chosen and e.kind in ("edge", "land")
                    and joints(e, strip_nodes) & nodes
                    and any(not gap.interacting(kdb.Region(kdb.Box(*r))).is_empty() for r in e.shapes.get(layer, []))
                ]
                variable = [i for i in chosen if (net, i) in use and not isinstance(use[(net, i)], int)]
                if not variable and not bridges:
                    raise WindowFailed(f"{net}: fixed shapes break {rule} at {pair.bbox()}")
                cuts.append((rule, net, variable, bridges, 1))
    return cuts
