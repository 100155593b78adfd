"""Placement: shared diffusions, least width, and the spread that makes room for routing."""

from pathlib import Path

import pytest

from gd8 import netlist, place

CASES = Path(__file__).resolve().parent / "cases"

NAND2 = """* two-input NAND
.subckt nand2 A B Y VDD VSS
XN1 Y A x VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nand2
"""


def placed(path, tech, template):
    cell = netlist.read(path)
    return place.place(netlist.columns(cell, template), cell.ports, tech, template, log=lambda text: None)


@pytest.fixture
def nand2(tmp_path, tech, template):
    path = tmp_path / "nand2.spice"
    path.write_text(NAND2)
    return placed(path, tech, template)


def test_stack_shares_a_bare_diffusion(nand2, tech):
    left, right = nand2.columns
    assert left.right("n") == right.left("n") == "x"
    assert not nand2.contacted["x"]
    assert right.x - left.x >= 26 + tech.rule("Gat.b")


def test_spread_leaves_a_bare_diffusion_alone(nand2, template):
    gap = nand2.columns[1].x - nand2.columns[0].x

    wider = place.spread(nand2, 3 * template.m2_pitch, template)

    assert wider.columns[1].x - wider.columns[0].x == gap
    assert wider.width == nand2.width


def test_spread_opens_a_contacted_junction(tech, template):
    least = placed(CASES / "gd8_cross_2.spice", tech, template)
    gap = least.columns[1].x - least.columns[0].x

    wider = place.spread(least, template.m2_pitch, template)

    assert wider.columns[1].x - wider.columns[0].x == gap + template.m2_pitch
    assert wider.width % template.site_width == 0
    assert wider.width >= least.width + template.m2_pitch
    assert [c.x for c in least.columns] != [c.x for c in wider.columns]


def test_spread_by_nothing_changes_nothing(tech, template):
    least = placed(CASES / "gd8_cross_2.spice", tech, template)

    same = place.spread(least, 0, template)

    assert [c.x for c in same.columns] == [c.x for c in least.columns]
    assert same.width == least.width
