"""Routing room in the grid: poly jumpers, horizontal Metal2 and vertical Metal1 at gate contacts."""

import pytest

from gd8 import devices, grid as gridmod
from gd8.grid import Element

TRACK = 4
WIDTH = 5 * 96


def gate(index, net, x, low, high, rows=("n", "p")):
    return devices.Gate(index=index, net=net, x=x, length=26, low=low, high=high, rows=rows)


def jumper_geometry(template, clearance):
    """A P gate of A cut above the band, an N gate of B under it, and a full gate of A beside them.

    The N gate of B ends clearance below the jumper that joins the two gates of A on track 4.
    """
    bottom = template.tracks[TRACK] - template.pad_half
    gates = [
        gate(0, "A", 150, 430, 654, ("p",)),
        gate(1, "B", 150, 18, bottom - clearance, ("n",)),
        gate(2, "A", 330, 18, 654),
    ]
    return devices.Geometry(width=WIDTH, gates=gates)


def jumpers(tech, template, clearance):
    grid = gridmod.Grid(jumper_geometry(template, clearance), tech, template, ["A", "B", "VDD", "VSS"])
    return [e for e in grid.elements if e.key[0] == "jump" and e.key[3] == TRACK]


# poly jumpers

def test_jumper_at_gat_b_is_offered(tech, template):
    found = jumpers(tech, template, tech.rule("Gat.b"))
    assert [e.key for e in found] == [("jump", 0, 2, TRACK)]
    assert found[0].ends == (("gate", 0), ("gate", 2))


def test_jumper_five_nm_inside_gat_b_is_refused(tech, template):
    assert jumpers(tech, template, tech.rule("Gat.b") - 1) == []


def test_jumper_carries_a_cut_gate_down_to_it(tech, template):
    found = jumpers(tech, template, tech.rule("Gat.b"))
    poly = found[0].shapes["GatPoly"]
    bottom = template.tracks[TRACK] - template.pad_half
    assert (150 - 13, bottom, 150 + 13, 430) in poly


def test_jumper_keeps_gat_d_from_diffusion(tech, template):
    geometry = jumper_geometry(template, tech.rule("Gat.b"))
    top = template.tracks[TRACK] + template.pad_half
    for gap, offered in ((tech.rule("Gat.d"), True), (tech.rule("Gat.d") - 1, False)):
        geometry.activ = [("p", (200, top + gap, 280, top + gap + 60))]
        grid = gridmod.Grid(geometry, tech, template, ["A", "B", "VDD", "VSS"])
        keys = [e.key for e in grid.elements if e.key[0] == "jump" and e.key[3] == TRACK]
        assert bool(keys) is offered


def test_no_jumper_past_a_gate_between(tech, template):
    geometry = devices.Geometry(width=WIDTH, gates=[
        gate(0, "A", 100, 18, 654), gate(1, "B", 240, 18, 654), gate(2, "A", 380, 18, 654)])
    grid = gridmod.Grid(geometry, tech, template, ["A", "B", "VDD", "VSS"])
    assert not [e for e in grid.elements if e.key[0] == "jump"]


# relations

def test_gap_that_its_own_shape_fills_is_no_gap(tech):
    spacing = {"GatPoly": tech.rule("Gat.b")}
    line = Element(key=("gate",), kind="gate", shapes={"GatPoly": [(0, 0, 26, 100)]})
    pad = Element(key=("pad",), kind="edge", shapes={"GatPoly": [(-17, 120, 43, 180), (0, 100, 26, 180)]})
    assert gridmod.relation(line, pad, spacing) == ("touch",)
    bare = Element(key=("pad",), kind="edge", shapes={"GatPoly": [(-17, 120, 43, 180)]})
    assert gridmod.relation(line, bare, spacing)[0] == "apart"


# Metal2 and Metal1

@pytest.fixture(scope="module")
def empty_grid(tech, template):
    geometry = devices.Geometry(width=WIDTH, gates=[gate(0, "A", 240, 18, 654)])
    return gridmod.Grid(geometry, tech, template, ["A", "VDD", "VSS"])


def test_horizontal_metal2_spans_one_pitch(empty_grid, template):
    runs = [e for e in empty_grid.elements if e.key[0] == "h2"]
    assert runs
    for run in runs:
        _, a, b, k = run.key
        assert b - a == template.m2_pitch
        assert run.ends == (("n2", a, k), ("n2", b, k))
        assert run.cost > gridmod.METAL2_FACTOR * template.m2_pitch


def test_vertical_metal1_at_a_gate_contact(empty_grid):
    pads = {e.ends[1][1] for e in empty_grid.elements if e.key[0] == "pad"}
    columns = {e.key[1] for e in empty_grid.elements if e.key[0] == "v1"}
    assert pads & columns
