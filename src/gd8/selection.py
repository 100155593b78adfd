"""CP-SAT picks one candidate route per net, so that no two picks clash and every pin keeps its access.

Two candidates of different nets clash where an element of one touches, or sits closer
than a spacing rule to, an element of the other; each such pair is excluded under the
rule it breaks. A pin's access site counts where its candidate is picked and one of its
Metal2 stripes is clear of every picked candidate of another net. In the relaxed form,
clashes and missing access are priced instead of forbidden, so that the solve always
ends with a choice whose faults show where a window must route again.
"""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from gd8.grid import spacing_rule

MIN_ACCESS = 2
ACCESS_CAP = 4
ACCESS_REWARD = 120
CLASH_PRICE = 100000
SHORTFALL_PRICE = 100000


@dataclass
class Selection:
    chosen: dict
    status: str
    work: float
    objective: float
    clashes: list
    access: dict


def clash_rule(problem, first, second):
    """The rule that two clashing candidates break, for the constraint's name."""
    elements = problem.elements
    common = first.mask & second.mask
    if common:
        return "short"
    for index in first.elements:
        for other, kind, _ in problem.partners.get(index, []):
            if other in second.elements:
                return "short" if kind == "touch" else spacing_rule(elements[index], elements[other], problem.grid)
    return "spacing"


def clashing_pairs(candidates):
    nets = sorted(candidates)
    pairs = []
    for a_pos, first_net in enumerate(nets):
        for second_net in nets[a_pos + 1:]:
            for i, first in enumerate(candidates[first_net]):
                for j, second in enumerate(candidates[second_net]):
                    if first.reach & second.mask:
                        pairs.append(((first_net, i), (second_net, j)))
    return pairs


def select(problem, candidates, work_limit, seed=1, relaxed=False, pairs=None):
    model = cp_model.CpModel()
    pick = {}
    for net, group in sorted(candidates.items()):
        for i, _ in enumerate(group):
            pick[(net, i)] = model.NewBoolVar(f"pick_{net}_{i}")
        model.AddExactlyOne([pick[(net, i)] for i in range(len(group))])

    # clashes between nets
    if pairs is None:
        pairs = clashing_pairs(candidates)
    penalties = []
    clash_vars = []
    for first, second in pairs:
        rule = clash_rule(problem, candidates[first[0]][first[1]], candidates[second[0]][second[1]])
        if relaxed:
            clash = model.NewBoolVar("")
            model.Add(pick[first] + pick[second] - 1 <= clash).WithName(rule)
            penalties.append(CLASH_PRICE * clash)
            clash_vars.append((clash, first, second))
        else:
            model.AddBoolOr([pick[first].Not(), pick[second].Not()]).WithName(rule)

    # access of every pin
    by_net = {net: [(i, c) for i, c in enumerate(group)] for net, group in candidates.items()}
    counts = {}
    for net in problem.pin_nets():
        points = []
        for i, candidate in by_net[net]:
            for site, options in candidate.sites:
                open_options = []
                for blocking in options:
                    blockers = [pick[(other, j)] for other, group in by_net.items() if other != net
                                for j, c in group if c.mask & blocking]
                    option = model.NewBoolVar("")
                    model.AddImplication(option, pick[(net, i)])
                    for blocker in blockers:
                        model.AddImplication(option, blocker.Not())
                    open_options.append(option)
                point = model.NewBoolVar("")
                model.Add(point <= sum(open_options))
                points.append(point)
        count = sum(points)
        counts[net] = points
        if relaxed:
            short = model.NewIntVar(0, MIN_ACCESS, f"short_{net}")
            model.Add(count + short >= MIN_ACCESS).WithName("access")
            penalties.append(SHORTFALL_PRICE * short)
        else:
            model.Add(count >= MIN_ACCESS).WithName("access")
        reward = model.NewIntVar(0, ACCESS_CAP, f"reward_{net}")
        model.Add(reward <= count)
        penalties.append(-ACCESS_REWARD * reward)

    for net, group in candidates.items():
        for i, candidate in enumerate(group):
            if not candidate.legal:
                penalties.append(CLASH_PRICE * pick[(net, i)])
    model.Minimize(sum(c.cost * pick[(net, i)] for net, group in candidates.items() for i, c in enumerate(group))
                   + sum(penalties))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = work_limit
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return Selection(chosen=None, status=name, work=solver.deterministic_time, objective=None,
                         clashes=[], access={})
    chosen = {net: next(i for i in range(len(group)) if solver.Value(pick[(net, i)]))
              for net, group in candidates.items()}
    clashes = [(first, second) for clash, first, second in clash_vars if solver.Value(clash)]
    access = {net: sum(solver.Value(p) for p in points) for net, points in counts.items()}
    return Selection(chosen=chosen, status=name, work=solver.deterministic_time,
                     objective=solver.ObjectiveValue(), clashes=clashes, access=access)
