"""Access points by the plan's definition, just inside and just outside each rule."""

import pytest

from gd8 import access


@pytest.fixture(scope="module")
def rules(tech, template):
    return access.rules(tech, template)


X = 240
Y = 4 * 84


def landing(rules, short=0):
    """Metal1 that encloses a Via1 at (X, Y) by the kit's enclosures, less `short` on one end."""
    side = rules.via + rules.m1_side
    end = rules.via + rules.m1_end
    return [(X - end, Y - side, X + end - short, Y + side)]


def find(rules, metal1, metal2=(), vias=()):
    return access.points(metal1, [X], [Y], list(metal2), list(vias), rules)


def test_enclosure_at_the_rule_keeps_the_point(rules):
    assert find(rules, landing(rules)) == [(X, Y)]


def test_enclosure_five_nm_short_loses_the_point(rules):
    assert find(rules, landing(rules, short=1)) == []


def test_wire_at_minimum_width_has_no_point(tech, rules):
    wire = tech.rule("M1.a") // 2
    assert find(rules, [(X - 200, Y - wire, X + 200, Y + wire)]) == []


def blockers(rules, gap):
    """Metal2 wires on both sides of the track, `gap` from the widest stripe."""
    half = max(rules.m2_width, 2 * (rules.via + rules.m2_side)) // 2
    return [(X + half + gap, 0, X + half + gap + 40, rules.height),
            (X - half - gap - 40, 0, X - half - gap, rules.height)]


def test_metal2_at_its_spacing_leaves_the_point(rules):
    assert find(rules, landing(rules), blockers(rules, rules.m2_space)) == [(X, Y)]


def test_metal2_five_nm_too_close_refuses_the_stripe(rules):
    assert find(rules, landing(rules), blockers(rules, rules.m2_space - 1)) == []


@pytest.mark.parametrize("offset", [0, 1])
def test_via_spacing(rules, offset):
    other = access.cut(X, Y, rules)
    pitch = 2 * rules.via + rules.via_space - offset
    crowding = [tuple(v + d for v, d in zip(other, (pitch, 0, pitch, 0)))]
    found = find(rules, landing(rules), vias=crowding)
    assert found == ([(X, Y)] if offset == 0 else [])


def test_stripes_stay_in_the_row(rules):
    for y in (84, 7 * 84):
        for stripe in access.stripes(X, y, rules):
            assert 0 <= stripe[1] and stripe[3] <= rules.height
            assert (stripe[2] - stripe[0]) * (stripe[3] - stripe[1]) >= rules.m2_area
