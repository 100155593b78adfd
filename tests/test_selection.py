"""Route selection between candidates, the windows behind it, and the build's work budget."""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from gd8 import access, build, grid, selection
from gd8.candidates import Candidate, masks
from gd8.grid import Element, RoutingError

CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def toy(tech, elements, nets):
    """A problem over hand-made elements that any net may take, with no pins."""
    board = grid.Grid.__new__(grid.Grid)
    board.elements = elements
    board.spacing = {layer: tech.rule(rule) for layer, rule in grid.SPACING_RULES.items()}
    relations = board.relations()
    return grid.Problem(
        grid=board, nets=nets, ports=[], relations=relations, terminals={}, fixed_net={}, strip_nodes={},
        allowed={i: set(nets) for i in range(len(elements))}, node_index={},
        index_of={e.key: i for i, e in enumerate(elements)}, partners=grid.partners_of(relations),
    )


def metal1(name, left, width=60):
    return Element(key=(name,), kind="edge", shapes={"Metal1": [(left, 0, left + width, 40)]})


def choose(problem, groups):
    masks(problem, groups)
    return selection.select(problem, groups, work_limit=1.0)


# cheapest pick

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_selection_takes_the_cheaper_candidate(tech, order):
    problem = toy(tech, [metal1("near", 0), metal1("far", 400)], ["A"])
    offers = [Candidate(net="A", elements=frozenset({0}), cost=10),
              Candidate(net="A", elements=frozenset({1}), cost=20)]
    group = [offers[i] for i in order]

    picked = choose(problem, {"A": group})

    assert group[picked.chosen["A"]].cost == 10


# spacing between picks of two nets

def two_nets(tech, gap):
    problem = toy(tech, [metal1("a", 0), metal1("b", 60 + gap)], ["A", "B"])
    return problem, {"A": [Candidate(net="A", elements=frozenset({0}), cost=1)],
                     "B": [Candidate(net="B", elements=frozenset({1}), cost=1)]}


def test_candidates_at_the_spacing_rule_are_both_taken(tech):
    problem, groups = two_nets(tech, tech.rule("M1.b"))

    picked = choose(problem, groups)

    assert picked.chosen == {"A": 0, "B": 0}


def test_candidates_five_nm_closer_are_not(tech):
    problem, groups = two_nets(tech, tech.rule("M1.b") - 1)

    picked = choose(problem, groups)

    assert picked.status == "INFEASIBLE"
    assert selection.clash_rule(problem, groups["A"][0], groups["B"][0]) == "M1.b"


def test_relaxed_selection_names_the_clash(tech):
    problem, groups = two_nets(tech, tech.rule("M1.b") - 1)
    masks(problem, groups)

    relaxed = selection.select(problem, groups, work_limit=1.0, relaxed=True)

    assert relaxed.clashes == [(("A", 0), ("B", 0))]


# pin access of gd8_inv_1

def drawn(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.layer(*layer)
    cell = layout.top_cell()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def lef_pin_rects(text, pin):
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    return [tuple(round(float(v) * 200) for v in found)
            for found in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", body)]


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_inverter_pins_keep_two_access_points(tech, template, inverter, pin):
    text = (inverter / "lef" / "gd8_inv_1.lef").read_text()
    gds = inverter / "gds" / "gd8_inv_1.gds"
    width = round(float(re.search(r"SIZE ([\d.]+) BY", text).group(1)) * 200)
    metal2 = [(b.left, b.bottom, b.right, b.top) for b in drawn(gds, tech.layer("Metal2.drawing")).each()]
    vias = [(b.left, b.bottom, b.right, b.top) for b in drawn(gds, tech.layer("Via1.drawing")).each()]
    rules = access.rules(tech, template)

    points = access.points(lef_pin_rects(text, pin), template.m2_tracks(width),
                           [template.tracks[k] for k in range(1, 8)], metal2, vias, rules)

    assert len(points) >= selection.MIN_ACCESS


# windows

def test_infeasible_selection_goes_to_a_window(tech, template, tmp_path):
    # negotiation leaves one clash in this fixture for a window to settle
    lines, _ = build.build_cell("wide_pullup_long_channel", tmp_path, tech, template, FIXTURES)

    assert "route selection: INFEASIBLE, objective None, work 0.00" in lines
    assert any(re.search(r"^route window .*, first routing: (OPTIMAL|FEASIBLE)", line) for line in lines)
    assert (tmp_path / "gds" / "wide_pullup_long_channel.gds").exists()


def test_window_without_a_routing_fails_and_writes_nothing(tech, template, tmp_path, monkeypatch):
    monkeypatch.setattr(build, "SPREAD_STEPS", 0)

    with pytest.raises(RoutingError):
        build.build_cell("gd8_cross_2", tmp_path, tech, template, CASES)

    log = (tmp_path / "log" / "gd8_cross_2.log").read_text()
    assert "route window" in log
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


# work budget

def test_cell_past_its_budget_fails_by_name(tech, template, tmp_path):
    message = r"^wide_pullup_long_channel: work [\d.]+ is past the budget of 0.05 units"
    with pytest.raises(build.BuildError, match=message):
        build.build_cell("wide_pullup_long_channel", tmp_path, tech, template, FIXTURES, budget=0.05)

    assert not list(tmp_path.rglob("*.gds"))


def test_parallel_build_prints_summed_work(tmp_path, capsys):
    status = build.main(["--jobs", "2", "--out", str(tmp_path), "gd8_inv_1", "gd8_tap_1"])

    assert status == 0
    assert re.search(r"^build: 2 of 2 cells, summed work [\d.]+ units$", capsys.readouterr().out, re.M)
    assert (tmp_path / "gds" / "gd8_inv_1.gds").exists() and (tmp_path / "gds" / "gd8_tap_1.gds").exists()
