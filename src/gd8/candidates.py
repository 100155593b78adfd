"""Candidate routes for each net: negotiated shortest paths, made legal within the net, with access spurs.

The negotiated router routes every net by shortest paths and raises the price of elements
that stay in dispute between nets, pass after pass. Every distinct route that a net takes
on the way is a candidate, and so is its route around the others' final routes. A
candidate is then made legal on its own: islands under a minimum area grow, and gaps
under a spacing rule inside the net get an element that fills them. A pin net's
candidates carry spurs that reach Metal2 tracks, each ending on a Via1 landing.
"""

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as kdb

from gd8 import access
from gd8.grid import ACCESS_TRACKS, AREA_RULES, SPACING_RULES, RoutingError, map_end

PASSES = 40
ROUTES_PER_NET = 6
SPUR_REACH = 2
SPUR_CHOICES = 5
MIN_SITES = 2
ACCESS_CAP = 4
LEGAL_STEPS = 10


@dataclass
class Candidate:
    net: str
    elements: frozenset
    cost: int
    mask: int = 0
    reach: int = 0
    sites: list = field(default_factory=list)
    legal: bool = True


class Router:
    """Shortest paths on the grid, with the arcs, prices and occupancy that negotiation keeps."""

    def __init__(self, problem, table=None):
        self.problem = problem
        self.table = table or {}
        self.owners = {}
        elements = problem.elements
        self.arcs = {}
        for index, element in enumerate(elements):
            if element.kind == "edge":
                a, b = (map_end(end, problem.strip_nodes) for end in element.ends)
                self.arcs.setdefault(a, []).append((b, index))
                self.arcs.setdefault(b, []).append((a, index))
        self.lands = {}
        for index, element in enumerate(elements):
            if element.kind == "land":
                self.lands.setdefault(map_end(element.ends[0], problem.strip_nodes), []).append(index)
        self.near = {}
        self.lonely = {}
        self.total = {}
        self.reserved = {}

    def occupy(self, index, net, step):
        owners = self.owners.setdefault(index, {})
        owners[net] = owners.get(net, 0) + step
        for other, kind, bridges in [(index, "touch", True)] + self.problem.partners.get(index, []):
            counts = self.near.setdefault(other, {})
            counts[net] = counts.get(net, 0) + step
            self.total[other] = self.total.get(other, 0) + step
            if kind == "apart" and not bridges:
                alone = self.lonely.setdefault(other, {})
                alone[net] = alone.get(net, 0) + step

    def clashes(self, index, net):
        reserved = self.reserved.get(index, {})
        return (self.total.get(index, 0) - self.near.get(index, {}).get(net, 0)
                + self.lonely.get(index, {}).get(net, 0)
                + sum(count for other, count in reserved.items() if other != net))

    def reserve(self, route, net, step):
        """Holds, for the net, the elements that would take an access point from each landing of the route.

        Those are the elements whose Via1 crowds the point's cut and those whose Metal2 crowds
        every stripe of the point, so another net that takes one is in dispute with the pin.
        """
        elements = self.problem.elements
        tracks = self.problem.grid.template.tracks
        for index in route:
            key = elements[index].key
            if elements[index].kind != "land" or (key[1], tracks[key[2]]) not in self.table:
                continue
            crowd, stripes = self.table[(key[1], tracks[key[2]])]
            blocking = set(crowd)
            if stripes:
                blocking |= frozenset.intersection(*stripes)
            for other in blocking:
                counts = self.reserved.setdefault(other, {})
                counts[net] = counts.get(net, 0) + step

    def taken_by_others(self, index, net):
        return any(count for other, count in self.owners.get(index, {}).items() if other != net)

    def blocked(self, site, net):
        """Whether other nets' routes as they stand leave no clear Metal2 stripe at an access point."""
        if site not in self.table:
            return False
        crowd, stripes = self.table[site]
        if any(self.taken_by_others(i, net) for i in crowd):
            return True
        return all(any(self.taken_by_others(i, net) for i in stripe) for stripe in stripes)

    def usable(self, index, net):
        fixed = self.problem.fixed_net
        if index in fixed:
            return fixed[index] == net
        return net in self.problem.allowed.get(index, ())

    def spurs(self, net, tree, price, reach):
        """Ways to put a Via1 landing on the pin's Metal1, each as (site, elements, cost).

        A shortest-path search on Metal1 tracks and columns runs from all of the pin's
        Metal1 and stops at a cost of reach; every landing it meets is a site.
        """
        problem = self.problem
        elements = problem.elements
        node_index = problem.node_index
        strips = problem.grid.geometry.strips
        starts = {map_end(elements[i].key, problem.strip_nodes) for i in tree if elements[i].kind == "node"}
        starts |= {("strip", i) for i, strip in enumerate(strips) if strip.net == net}
        distance = {node: 0 for node in starts}
        length = {node: 0 for node in starts}
        previous = {}
        queue = [(0, repr(node), node) for node in starts]
        heapq.heapify(queue)
        while queue:
            total, _, node = heapq.heappop(queue)
            if total > distance.get(node, float("inf")):
                continue
            for neighbour, index in self.arcs.get(node, []):
                if elements[index].key[0] not in ("h1", "v1") or not self.usable(index, net):
                    continue
                if neighbour in node_index and not self.usable(node_index[neighbour], net):
                    continue
                step = total + elements[index].cost + price(index)
                if neighbour in node_index:
                    step += price(node_index[neighbour])
                run = length[node] + elements[index].cost
                if run <= reach and step < distance.get(neighbour, float("inf")):
                    distance[neighbour] = step
                    length[neighbour] = run
                    previous[neighbour] = (node, index)
                    heapq.heappush(queue, (step, repr(neighbour), neighbour))
        found = []
        for node, total in distance.items():
            for land in self.lands.get(node, []):
                key = elements[land].key
                if not self.usable(land, net) or self.blocked((key[1], problem.grid.template.tracks[key[2]]), net):
                    continue
                path = [land]
                back = node
                while back in previous:
                    back, index = previous[back]
                    path.append(index)
                    for end in elements[index].ends:
                        if end in node_index and node_index[end] not in problem.fixed_net:
                            path.append(node_index[end])
                key = elements[land].key
                found.append(((key[1], key[2]), frozenset(path), total + elements[land].cost + price(land)))
        return sorted(found, key=lambda s: (s[2], s[0]))

    def with_spurs(self, net, tree, price, reach):
        """The tree with the cheapest spurs to two landings, or the tree alone where none exist."""
        choices = self.spurs(net, tree, price, reach)
        taken = set(tree)
        for _, path, _ in choices[:MIN_SITES]:
            taken |= path
        return frozenset(taken)

    def connect(self, net, price):
        """The net's terminals joined by shortest paths from its growing tree; the elements taken."""
        problem = self.problem
        elements = problem.elements
        node_index = problem.node_index
        fixed = problem.fixed_net
        found = problem.terminals[net]
        taken = set()

        def take(index):
            if index not in fixed:
                taken.add(index)
            for end in elements[index].ends:
                if end in node_index and node_index[end] not in fixed:
                    taken.add(node_index[end])

        def open_to(index, neighbour):
            if not self.usable(index, net):
                return False
            return neighbour not in node_index or self.usable(node_index[neighbour], net)

        def cost(index, neighbour):
            total = max(elements[index].cost, 1) + price(index)
            if neighbour in node_index:
                total += price(node_index[neighbour])
            return total

        if len(found) == 1:
            if found[0][0] != "gate":
                return frozenset(taken)
            # a lone gate still needs its contact
            pads = sorted((cost(i, end), i) for end, i in self.arcs.get(found[0], []) if open_to(i, end))
            if not pads:
                return None
            take(pads[0][1])
            return frozenset(taken)

        padded = set()
        tree = {found[0]}
        for terminal in found[1:]:
            # an earlier path may already run through this terminal
            if terminal in tree:
                continue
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
                # A gate takes one contact, and a path may pass a gate only along poly jumpers.
                pad_open = True
                if node[0] == "gate":
                    arrived = previous.get(node)
                    pad_open = node not in padded and (arrived is None or elements[arrived[1]].key[0] != "pad")
                for neighbour, index in self.arcs.get(node, []):
                    if not open_to(index, neighbour):
                        continue
                    jumper = elements[index].key[0] == "jump"
                    if node[0] == "gate" and not jumper and not pad_open:
                        continue
                    if neighbour[0] == "gate" and neighbour != terminal and not jumper:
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

        # A pin on gates that poly jumpers alone join still needs a contact to Metal1.
        if net in problem.ports and all(t[0] == "gate" for t in found) and not padded:
            pads = sorted((cost(i, end), i) for gate in sorted(tree) if gate[0] == "gate"
                          for end, i in self.arcs.get(gate, []) if elements[i].key[0] == "pad" and open_to(i, end))
            if not pads:
                return None
            take(pads[0][1])
        return frozenset(taken)


def negotiate(problem, tech, template, log, reserve=True):
    """Routes of every net from each pass of negotiation, as (tree, tree with spurs) pairs.

    A pin net takes spurs to two landings in every pass, so that the other nets learn
    to leave room for them, and every route takes part mended, as the selection will see it.
    With reserve, each landing of a pin also holds its access point against the other nets.
    """
    router = Router(problem, problem.access_table(access.rules(tech, template)))
    legalizer = Legalizer(problem, tech)
    for index, net in problem.fixed_net.items():
        router.occupy(index, net, 1)
    pins = set(problem.pin_nets())
    reach = SPUR_REACH * template.m2_pitch
    routes = {}
    seen = {net: [] for net in problem.nets}
    history = {}
    order = sorted(problem.nets, key=lambda n: (-len(problem.terminals[n]), n))

    def route_one(net, price):
        tree = router.connect(net, price)
        if tree is None:
            return None
        full = router.with_spurs(net, tree, price, reach) if net in pins else tree
        mended = legalizer.mend(net, full)
        if mended is None:
            faulty[net] = legalizer.fault
            return tree, full
        faulty.pop(net, None)
        return tree, mended

    # A route that cannot be mended within its net raises the price of its own
    # elements around the fault, for that net alone.
    faulty = {}
    own_history = {}
    settled = False
    for attempt in range(PASSES):
        penalty = 50 * (attempt + 1)
        for net in order:
            old = routes.pop(net, (None, ()))[1]
            for index in old:
                router.occupy(index, net, -1)
            if net in pins and reserve:
                router.reserve(old, net, -1)
            found = route_one(net, lambda index, net=net: router.clashes(index, net) * penalty
                              + history.get(index, 0) + own_history.get((net, index), 0))
            if found is None:
                raise RoutingError(f"net {net} has no path at all")
            routes[net] = found
            if found in seen[net]:
                seen[net].remove(found)
            seen[net].append(found)
            for index in found[1]:
                router.occupy(index, net, 1)
            if net in pins and reserve:
                router.reserve(found[1], net, 1)
        disputed = [index for net, (_, full) in routes.items() for index in full if router.clashes(index, net)]
        for net, box in faulty.items():
            for index in routes[net][1]:
                if overlaps(problem.elements[index], box, problem.grid.spacing.get("Metal1", 0)):
                    own_history[(net, index)] = own_history.get((net, index), 0) + 40
        if not disputed and not faulty:
            settled = True
            log(f"route: negotiation settled after {attempt + 1} passes")
            break
        for index in disputed:
            history[index] = history.get(index, 0) + 40
    if not settled:
        log(f"route: negotiation left clashes after {PASSES} passes")

    # each net again, around the final routes of all others
    for net in order:
        for index in routes[net][1]:
            router.occupy(index, net, -1)
        around = route_one(net, lambda index, net=net: 10**6 * router.clashes(index, net))
        for index in routes[net][1]:
            router.occupy(index, net, 1)
        if around is not None and around not in seen[net]:
            seen[net].append(around)
    return {net: found[-ROUTES_PER_NET:] for net, found in seen.items()}, router, settled


def overlaps(element, box, margin):
    return any(r[0] <= box[2] + margin and r[2] >= box[0] - margin and r[1] <= box[3] + margin
               and r[3] >= box[1] - margin for rects in element.shapes.values() for r in rects)


class Legalizer:
    """Same-net faults of one candidate, and the elements that mend them."""

    def __init__(self, problem, tech):
        self.problem = problem
        self.grid = problem.grid
        self.minimum = {layer: tech.area(rule) for layer, rule in AREA_RULES.items()}
        elements = problem.elements
        self.fixed_of = {}
        for index, net in problem.fixed_net.items():
            if elements[index].kind in ("rail", "strip", "gate"):
                self.fixed_of.setdefault(net, []).append(index)
        # A gate contact is never a filler. Another contact position of a gate that has one
        # overlaps it, and the merged contact is a bar that CntB.a1 refuses.
        self.by_layer = {}
        for index, element in enumerate(elements):
            if element.kind in ("edge", "land") and element.key[0] != "pad":
                for layer, rects in element.shapes.items():
                    self.by_layer.setdefault(layer, []).append((index, rects))

    def usable(self, index, net):
        return net in self.problem.allowed.get(index, ())

    def region(self, indices, layer):
        result = kdb.Region()
        for index in indices:
            for rect in self.problem.elements[index].shapes.get(layer, []):
                result.insert(kdb.Box(*rect))
        return result.merged()

    def with_ends(self, index, chosen):
        added = {index}
        element = self.problem.elements[index]
        for end in element.ends:
            node = self.problem.node_index.get(end)
            if node is not None and node not in self.problem.fixed_net:
                added.add(node)
        return added

    def mend(self, net, chosen):
        """The candidate with its faults mended, or None where one cannot be.

        Where it cannot, fault holds the box of the fault that stopped it.
        """
        self.fault = None
        chosen = set(chosen)
        for _ in range(LEGAL_STEPS):
            everything = chosen | set(self.fixed_of.get(net, []))
            fix = self.spacing_fix(net, chosen, everything)
            if fix is None:
                fix = self.area_fix(net, chosen, everything)
            if fix is None:
                return None if self.merged_cut(chosen) else frozenset(chosen)
            if fix is False:
                return None
            chosen |= self.with_ends(fix, chosen)
        return None

    def merged_cut(self, chosen):
        """Whether two chosen elements overlap in a contact or via; fault then holds their box."""
        for i, j, _ in self.problem.exclusive:
            if i in chosen and j in chosen:
                rects = [r for index in (i, j) for rs in self.problem.elements[index].shapes.values() for r in rs]
                self.fault = (min(r[0] for r in rects), min(r[1] for r in rects),
                              max(r[2] for r in rects), max(r[3] for r in rects))
                return True
        return False

    def spacing_fix(self, net, chosen, everything):
        """None with no spacing fault, the cheapest filler of the first fault, or False."""
        elements = self.problem.elements
        for layer, rule in SPACING_RULES.items():
            shapes = self.region(everything, layer)
            if shapes.is_empty():
                continue
            for pair in shapes.space_check(self.grid.spacing[layer]).each():
                gap = pair.bbox()
                fillers = []
                for index, rects in self.by_layer.get(layer, []):
                    if index in chosen or not self.usable(index, net):
                        continue
                    if elements[index].kind == "land" and elements[index].ends[0] not in self.nodes(net, chosen):
                        continue
                    if any(r[0] <= gap.left and r[2] >= gap.right and r[1] <= gap.bottom and r[3] >= gap.top
                           for r in rects):
                        fillers.append((elements[index].cost, index))
                if not fillers:
                    self.fault = (gap.left, gap.bottom, gap.right, gap.top)
                    return False
                return min(fillers)[1]
        return None

    def nodes(self, net, chosen):
        elements = self.problem.elements
        strips = self.grid.geometry.strips
        result = {elements[i].key for i in chosen if elements[i].kind == "node"}
        return result | {key for key, strip in self.problem.strip_nodes.items() if strips[strip].net == net}

    def area_fix(self, net, chosen, everything):
        """None with no island under its minimum area, the best growth of the first one, or False."""
        elements = self.problem.elements
        for layer, minimum in self.minimum.items():
            for polygon in self.region(everything, layer).each():
                if polygon.area() >= minimum:
                    continue
                inside = kdb.Region(polygon)
                growth = []
                for index, rects in self.by_layer.get(layer, []):
                    if index in chosen or not self.usable(index, net):
                        continue
                    element = elements[index]
                    if element.kind == "land" and element.ends[0] not in self.nodes(net, chosen):
                        continue
                    piece = kdb.Region()
                    for rect in rects:
                        piece.insert(kdb.Box(*rect))
                    if piece.interacting(inside).is_empty():
                        continue
                    # an edge must hang from the island, so both its ends would not float
                    gain = (piece - inside).area()
                    if gain > 0:
                        growth.append((-gain * 1000 // max(element.cost, 1), index))
                if not growth:
                    box = polygon.bbox()
                    self.fault = (box.left, box.bottom, box.right, box.top)
                    return False
                return min(growth)[1]
        return None


def spur_variants(choices):
    """Sets of spurs to try: every pair of the cheapest, and the cheapest three and four."""
    best = choices[:SPUR_CHOICES]
    variants = [()]
    variants += [tuple(pair) for pair in itertools.combinations(best, 2)]
    for size in (3, ACCESS_CAP):
        if len(best) >= size:
            variants.append(tuple(best[:size]))
    if len(best) == 1:
        variants.append((best[0],))
    return variants


def build(problem, tech, template, log, reserve=True):
    """Candidates of every net, each legal within its net, cheapest first."""
    routes, router, settled = negotiate(problem, tech, template, log, reserve)
    legalizer = Legalizer(problem, tech)
    elements = problem.elements
    pins = set(problem.pin_nets())
    reach = SPUR_REACH * template.m2_pitch
    result = {}
    for net in problem.nets:
        found = {}
        unmended = {}
        for tree, full in routes[net]:
            variants = [full]
            if net in pins:
                choices = router.spurs(net, tree, lambda index: 0, reach)
                for spur_set in spur_variants(choices):
                    chosen = set(tree)
                    for _, path, _ in spur_set:
                        chosen |= path
                    variants.append(frozenset(chosen))
            for variant in variants:
                legal = legalizer.mend(net, variant)
                if legal is None:
                    cost = sum(elements[i].cost for i in variant)
                    unmended[variant] = Candidate(net=net, elements=variant, cost=cost, legal=False)
                    continue
                if legal in found:
                    continue
                cost = sum(elements[i].cost for i in legal)
                found[legal] = Candidate(net=net, elements=legal, cost=cost)
        # A net with no legal route keeps its faulty ones, which only a window can mend.
        result[net] = sorted((found or unmended).values(), key=lambda c: (c.cost, sorted(c.elements)))
    describe(problem, tech, template, result)
    return result, settled


def masks(problem, candidates):
    """Each candidate's elements, and those with their neighbours, as bit masks for clash tests."""
    for group in candidates.values():
        for candidate in group:
            mask = 0
            reach = 0
            for index in candidate.elements:
                mask |= 1 << index
                reach |= 1 << index
                for other, _, _ in problem.partners.get(index, []):
                    reach |= 1 << other
            candidate.mask = mask
            candidate.reach = reach


def describe(problem, tech, template, candidates):
    """Clash masks, and the access sites of pin candidates with what blocks each of their stripes."""
    elements = problem.elements
    masks(problem, candidates)
    rules = access.rules(tech, template)
    table = problem.access_table(rules)
    xs = template.m2_tracks(problem.grid.width)
    ys = [template.tracks[k] for k in range(1, 8)]
    fixed_metal1 = {}
    for index, net in problem.fixed_net.items():
        if elements[index].kind == "strip":
            fixed_metal1.setdefault(net, []).extend(elements[index].shapes["Metal1"])
    for net in problem.pin_nets():
        for candidate in candidates[net]:
            metal1 = list(fixed_metal1.get(net, []))
            for index in candidate.elements:
                metal1 += elements[index].shapes.get("Metal1", [])
            for site in access.sites(metal1, xs, ys, rules):
                crowd, stripes = table[site]
                if crowd & candidate.elements:
                    continue
                options = []
                for stripe in stripes:
                    blocking = 0
                    for index in (crowd | stripe) - candidate.elements:
                        blocking |= 1 << index
                    options.append(blocking)
                if options:
                    candidate.sites.append((site, options))
