"""Shortest-path trees of the negotiated router."""

import itertools

import pytest

from gd8 import grid
from gd8.candidates import Router
from gd8.grid import Element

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
