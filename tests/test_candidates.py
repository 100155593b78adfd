"""Shortest-path trees of the negotiated router, held access points and gate contacts."""

import itertools
from pathlib import Path

import pytest

from gd8 import candidates, devices, grid, netlist, place
from gd8.candidates import Router
from gd8.grid import Element

CELLS = Path(__file__).resolve().parent.parent / "cells"

STRIPS = [("strip", 0), ("strip", 1), ("strip", 2)]


def chain():
    """Three strips of net A on one Metal1 track, with the middle strip between the others."""
    track = [("n1", 0, x) for x in range(5)]
    stops = [STRIPS[0], track[1], STRIPS[1], track[3], STRIPS[2]]
    elements = [Element(key=node, kind="node", shapes={}) for node in track[1::2]]
    for left, right in zip(stops, stops[1:]):
        elements.append(Element(key=("h1", left, right), kind="edge", shapes={}, ends=(left, right), cost=1))
    node_index = {e.key: i for i, e in enumerate(elements) if e.kind == "node"}
    board = grid.Grid.__new__(grid.Grid)
    board.elements = elements
    return grid.Problem(
        grid=board, nets=["A"], ports=[], relations=[], terminals={}, fixed_net={}, strip_nodes={},
        allowed={i: {"A"} for i in range(len(elements))}, node_index=node_index,
        index_of={e.key: i for i, e in enumerate(elements)},
    )


# later terminal on an earlier path

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_terminal_on_the_tree_counts_as_connected(order):
    problem = chain()
    problem.terminals["A"] = [STRIPS[i] for i in order]
    taken = Router(problem).connect("A", lambda index: 0)
    assert taken is not None
    edges = {i for i in taken if problem.elements[i].kind == "edge"}
    assert len(edges) == 4


def test_unreachable_terminal_has_no_route():
    problem = chain()
    problem.terminals["A"] = [STRIPS[0], STRIPS[2], ("strip", 3)]
    assert Router(problem).connect("A", lambda index: 0) is None


# access points that a pin's landings hold

def landed(template, stripes):
    """A landing of pin A, with element 1 crowding its cut and elements 2 and 3 in its stripes."""
    land = Element(key=("land", 480, 3), kind="land", shapes={}, ends=(("n1", 480, 3),))
    elements = [land] + [Element(key=("v2", k), kind="edge", shapes={}, ends=(("n2", k, 0), ("n2", k, 1)))
                         for k in (1, 2, 3)]
    board = grid.Grid.__new__(grid.Grid)
    board.elements = elements
    board.template = template
    problem = grid.Problem(
        grid=board, nets=["A", "B"], ports=["A"], relations=[], terminals={}, fixed_net={}, strip_nodes={},
        allowed={i: {"A", "B"} for i in range(len(elements))}, node_index={},
        index_of={e.key: i for i, e in enumerate(elements)},
    )
    table = {(480, template.tracks[3]): (frozenset({1}), stripes)}
    return Router(problem, table)


@pytest.mark.parametrize("stripes", [[frozenset({2, 3}), frozenset({2})], [frozenset({2}), frozenset({2, 3})]],
                         ids=["wider first", "narrower first"])
def test_landing_holds_what_would_take_its_access_point(template, stripes):
    router = landed(template, stripes)

    router.reserve([0], "A", 1)

    assert [router.clashes(i, "B") for i in (1, 2, 3)] == [1, 1, 0]
    assert [router.clashes(i, "A") for i in (1, 2, 3)] == [0, 0, 0]
    router.reserve([0], "A", -1)
    assert [router.clashes(i, "B") for i in (1, 2, 3)] == [0, 0, 0]


def test_route_without_landings_holds_nothing(template):
    router = landed(template, [frozenset({2})])

    router.reserve([1, 2, 3], "A", 1)

    assert [router.clashes(i, "B") for i in range(4)] == [0, 0, 0, 0]


# gate contacts

def test_every_candidate_takes_one_contact_per_gate(tech, template):
    cell = netlist.read(CELLS / "gd8_inv_1.spice", "gd8_inv_1")
    placement = place.place(netlist.columns(cell, template), cell.ports, tech, template, work_limit=1.0,
                            log=lambda text: None)
    problem = grid.prepare(devices.build(placement, tech, template), tech, template, cell.ports)

    found, _ = candidates.build(problem, tech, template, lambda text: None)

    for group in found.values():
        for candidate in group:
            gates = [problem.elements[i].column for i in candidate.elements if problem.elements[i].key[0] == "pad"]
            assert len(gates) == len(set(gates))


def contact(name, column, box):
    return Element(key=("pad", column, 4, name), kind="edge", shapes={"Cont": [box]}, column=column)


@pytest.mark.parametrize("first, second, pairs", [
    (contact(0, 2, (0, 0, 32, 32)), contact(1, 3, (10, 0, 42, 32)), 1),
    (contact(1, 3, (10, 0, 42, 32)), contact(0, 2, (0, 0, 32, 32)), 1),
    (contact(0, 2, (0, 0, 32, 32)), contact(1, 2, (10, 0, 42, 32)), 0),
    (contact(0, 2, (0, 0, 32, 32)), contact(1, 3, (0, 0, 32, 32)), 0),
], ids=["overlap", "overlap, other order", "one gate", "one cut"])
def test_overlapping_contacts_of_two_gates_exclude_each_other(first, second, pairs):
    elements = [first, second]

    found = grid.exclusive(elements, [(0, 1, "touch", [])])

    assert len(found) == pairs
    assert all(rule == "CntB.a1" for _, _, rule in found)
