"""Window rounds: the first routing and its improvement, and cuts that grow islands."""

import re
from pathlib import Path

import pytest

from gd8 import benchmark, build, grid, repair
from gd8.grid import Element, RoutingError

# The kit's OAI21 routes only in a window, in seconds. Its netlist is read in place.
OAI = "sg13g2_o21ai_1"


def build_oai(tech, template, out, budget=build.WORK_BUDGET):
    spice, _ = benchmark.kit_files()
    return build.build_cell(OAI, out, tech, template, budget=budget, schematic=spice)


# islands under the minimum area

def wire(name, ends, box):
    return Element(key=(name,), kind="edge", shapes={"Metal1": [box]}, ends=ends)


def island_cuts(tech, elements):
    board = grid.Grid.__new__(grid.Grid)
    board.elements = elements
    use = {("A", i): None for i in range(len(elements))}
    return repair.area_cuts([(elements[0], "A")], elements, board, use, tech, {})


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_island_grows_only_by_elements_that_share_a_node(tech, order):
    island = wire("island", (("n1", 0, 1), ("n1", 100, 1)), (0, 0, 100, 32))
    joined = wire("joined", (("n1", 100, 1), ("n1", 200, 1)), (100, 0, 200, 32))
    touching = wire("touching", (("n1", 0, 2), ("n1", 100, 2)), (0, 32, 100, 64))
    others = {1: joined, 2: touching}
    elements = [island] + [others[k] for k in order]

    cuts = island_cuts(tech, elements)

    assert len(cuts) == 1
    rule, net, members, boundary, need = cuts[0]
    assert (rule, net, members, need) == ("M1.d", "A", [0], 1)
    assert [elements[i].key for i in boundary] == [("joined",)]


def test_island_with_nothing_joined_fails(tech):
    island = wire("island", (("n1", 0, 1), ("n1", 100, 1)), (0, 0, 100, 32))
    touching = wire("touching", (("n1", 0, 2), ("n1", 100, 2)), (0, 32, 100, 64))

    with pytest.raises(repair.WindowFailed, match="under M1.d and cannot grow"):
        island_cuts(tech, [island, touching])


# rounds

def test_first_round_stops_at_a_routing_and_improves_it(tech, template, tmp_path):
    lines, _ = build_oai(tech, template, tmp_path)

    found = [i for i, line in enumerate(lines) if re.search(r"^route window .*, first routing: FEASIBLE", line)]
    assert found and re.search(r", improved: (OPTIMAL|FEASIBLE), work", lines[found[0] + 1])
    assert (tmp_path / "gds" / f"{OAI}.gds").exists()


def test_improvement_without_a_routing_keeps_the_first(tech, template, tmp_path, monkeypatch):
    # too little work for the improvement to find even its starting routing again
    monkeypatch.setattr(repair, "CUT_WORK", 0.0)

    lines, _ = build_oai(tech, template, tmp_path)

    assert any(re.search(r", improved: UNKNOWN, work", line) for line in lines)
    assert (tmp_path / "gds" / f"{OAI}.gds").exists()


def test_cut_that_comes_back_ends_the_window(tech, template, tmp_path, monkeypatch):
    monkeypatch.setattr(build, "SPREAD_STEPS", 0)
    monkeypatch.setattr(build, "SPLIT_SPREAD_STEPS", 0)
    first = []

    # The first round's cut forbids an element that the round left unused, so the next
    # round may keep its routing, and the cut is given again every round.
    def same_cut(used, elements, board, use, tech, strip_nodes):
        if not first:
            taken = {(n, id(e)) for e, n in used}
            net, index = next((n, i) for (n, i), var in sorted(use.items(), key=str)
                              if not isinstance(var, int) and (n, id(elements[i])) not in taken)
            first.append(("M1.d", net, [index], [], 1))
        return list(first)

    monkeypatch.setattr(repair, "area_cuts", same_cut)

    with pytest.raises((RoutingError, build.BuildError)):
        build_oai(tech, template, tmp_path, budget=5)

    log = (tmp_path / "log" / f"{OAI}.log").read_text()
    assert re.search(r"route: a M1.d cut on \w+ came back in round 2", log)


# the window ladder at one width

@pytest.mark.parametrize("searched, calls", [(True, 2), (False, 6)], ids=["searched out", "proven"])
def test_window_that_searched_out_ends_the_width(tech, template, tmp_path, monkeypatch, searched, calls):
    monkeypatch.setattr(build, "SPREAD_STEPS", 0)
    monkeypatch.setattr(build, "SPLIT_SPREAD_STEPS", 0)
    tried = []

    def no_routing(problem, held, spans, work_limit, *rest):
        tried.append(spans)
        raise repair.WindowFailed("window found no routing (test)", 0.01, searched=searched)

    monkeypatch.setattr(repair, "window", no_routing)

    with pytest.raises((RoutingError, build.BuildError)):
        build_oai(tech, template, tmp_path)

    # one ladder with access points held and one without
    assert len(tried) == calls
