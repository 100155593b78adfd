"""The width bound before routing, and the split columns that placement may use."""

import itertools
import random
from pathlib import Path

import pytest

from gd8 import netlist, place

ROOT = Path(__file__).resolve().parent.parent
SHAPED = ROOT / "tests" / "cases" / "dffr_shaped.spice"


def columns_of(path, template):
    cell = netlist.read(path, path.stem)
    return cell, netlist.columns(cell, template)


def write(tmp_path, name, lines):
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f".subckt {name} " + " ".join(lines[0])] + lines[1:] + [".ends"]) + "\n")
    return path


@pytest.fixture
def no_solver(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the width bound called the solver")

    monkeypatch.setattr(place.cp_model, "CpSolver", refuse)


# assignment

def test_assignment_matches_every_permutation():
    generator = random.Random(7)
    for size in range(1, 6):
        for _ in range(20):
            cost = [[generator.randint(0, 50) for _ in range(size)] for _ in range(size)]
            least = min(sum(cost[i][p[i]] for i in range(size)) for p in itertools.permutations(range(size)))
            assert place.assignment(cost) == least


def test_assignment_avoids_a_forbidden_pair():
    assert place.assignment([[place.FORBIDDEN, 1], [1, place.FORBIDDEN]]) == 2
    assert place.assignment([[1, 9], [9, 1]]) == 2


# width bound

def test_bound_of_the_shaped_flip_flop_needs_no_solver(no_solver, tech, template):
    cell, columns = columns_of(SHAPED, template)
    assert place.width_bound(columns, cell.ports, tech, template) > 0


def test_bound_is_never_above_the_placement(tech, template):
    cell, columns = columns_of(SHAPED, template)
    bound = place.width_bound(columns, cell.ports, tech, template)
    placed = place.place(columns, cell.ports, tech, template, work_limit=2.0, log=lambda text: None)
    assert bound <= placed.used


@pytest.mark.parametrize("name", ["latch_keeper", "buf_4", "gd8_cross_2"])
def test_bound_is_never_above_a_proven_placement(name, tech, template):
    cell, columns = columns_of(ROOT / "tests" / "cases" / f"{name}.spice", template)
    placed = place.place(columns, cell.ports, tech, template, work_limit=10.0, log=lambda text: None)
    assert placed.status == "optimal"
    assert place.width_bound(columns, cell.ports, tech, template) <= placed.used


def test_bound_of_one_column_is_the_placement(tech, template):
    cell, columns = columns_of(ROOT / "cells" / "gd8_inv_1.spice", template)
    placed = place.place(columns, cell.ports, tech, template, log=lambda text: None)
    assert place.width_bound(columns, cell.ports, tech, template) == placed.used


def test_bound_does_not_follow_the_order_of_the_columns(tech, template):
    cell, columns = columns_of(SHAPED, template)
    forward = place.width_bound(columns, cell.ports, tech, template)
    assert place.width_bound(list(reversed(columns)), cell.ports, tech, template) == forward


def test_bound_with_split_columns_is_no_higher(tech, template):
    cell, columns = columns_of(SHAPED, template)
    assert (place.width_bound(columns, cell.ports, tech, template)
            <= place.width_bound(columns, cell.ports, tech, template, split=False))


def test_bound_of_nothing_fails(tech, template):
    with pytest.raises(place.PlacementError):
        place.width_bound([], ["VDD", "VSS"], tech, template)


# split columns

def test_two_single_fingers_share_a_split_column(tmp_path, tech, template):
    path = write(tmp_path, "pair", [
        ["A", "B", "X", "Y", "VDD", "VSS"],
        "XP X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u",
        "XN Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
    ])
    cell, columns = columns_of(path, template)
    assert len(columns) == 2
    placed = place.place(columns, cell.ports, tech, template, log=lambda text: None)
    assert [p.column.split for p in placed.columns] == [True]
    alone = place.place(columns, cell.ports, tech, template, log=lambda text: None, split=False)
    assert len(alone.columns) == 2 and alone.width > placed.width


def test_transmission_gate_halves_leave_their_columns(tech, template):
    cell, columns = columns_of(ROOT / "tests" / "cases" / "mux2_tg.spice", template)
    offers = place.split_offers(columns, tech, template)
    halves = {(c.p.name, c.n.name) for c in offers if c.split and c.p is not None and c.n is not None
              and {c.p.source, c.p.drain} == {c.n.source, c.n.drain}}
    assert halves == {("XT0P", "XT0N"), ("XT1P", "XT1N")}

    placed = place.place(columns, cell.ports, tech, template, log=lambda text: None)
    used = {(p.column.p.name, p.column.n.name) for p in placed.columns if p.column.split}
    assert used == halves
    names = sorted(f.name for p in placed.columns for f in (p.column.n, p.column.p) if f is not None)
    assert names == sorted(d.name for d in cell.devices)


def test_no_split_column_past_the_pad_limit(tmp_path, tech, template):
    path = write(tmp_path, "wide", [
        ["A", "B", "X", "Y", "VDD", "VSS"],
        "XP X A VDD VDD sg13_lv_pmos w=0.78u l=0.13u",
        "XN Y B VSS VSS sg13_lv_nmos w=0.77u l=0.13u",
    ])
    cell, columns = columns_of(path, template)
    assert place.split_offers(columns, tech, template) == []
    placed = place.place(columns, cell.ports, tech, template, log=lambda text: None)
    assert len(placed.columns) == 2
