"""Spacing as the router sees it, from one pair of shapes up to a whole routing run."""

import pytest

from gd8 import devices, route
from gd8.route import Element, Routing, RoutingError

# We cap the solver at a short budget. These cases route well inside it, and a
# change that makes them search shows up as a failure instead of a slow suite.
WORK = 2.0
SITES = 4


@pytest.fixture(scope="module")
def spacing(tech):
    return {layer: tech.rule(rule) for layer, rule in route.SPACING_RULES.items()}


def shape(name, layer, rect):
    return Element(key=(name,), kind="node", shapes={layer: [rect]})


def strip(net, kind, x, tracks, tech, template):
    half = template.contact // 2
    rects = devices.strip_rects(kind, x, tracks, template, tech.rule("M1.c1"))
    contacts = [(x - half, template.tracks[k] - half, x + half, template.tracks[k] + half) for k in tracks]
    return devices.Strip(net=net, kind=kind, x=x, tracks=tracks, rects=rects, contacts=contacts)


def reach(item):
    return item.x - min(rect[0] for rect in item.rects)


def quiet(text):
    pass


# pairs of elements

@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b")])
def test_relation_at_rule(tech, spacing, layer, rule):
    gap = tech.rule(rule)
    left = shape("left", layer, (0, 0, 60, 40))

    def right(offset):
        return shape("right", layer, (60 + offset, 0, 120 + offset, 40))

    assert route.relation(left, right(gap), spacing) is None
    assert route.relation(left, right(gap - 1), spacing)[:2] == ("apart", layer)
    assert route.relation(left, right(0), spacing) == ("touch",)
    assert route.relation(left, right(-10), spacing) == ("touch",)


# whole routing runs

def strip_pair(tech, template, closer):
    """Nets A and B, each an N and a P strip on one column, with the feet M1.b minus `closer` apart."""
    left = 100
    a_bottom = strip("A", "n", left, [1, 2], tech, template)
    right = max(rect[2] for rect in a_bottom.rects) + tech.rule("M1.b") - closer + reach(a_bottom)
    strips = [
        a_bottom,
        strip("A", "p", left, [6, 7], tech, template),
        strip("B", "n", right, [1, 2], tech, template),
        strip("B", "p", right, [6, 7], tech, template),
    ]
    return devices.Geometry(width=SITES * template.site_width, strips=strips)


def test_strips_at_m1_spacing_route(tech, template):
    geometry = strip_pair(tech, template, closer=0)

    result = route.route(geometry, tech, template, ["A", "B"], work_limit=WORK, log=quiet)

    assert isinstance(result, Routing)


def test_strips_under_m1_spacing_refused(tech, template):
    geometry = strip_pair(tech, template, closer=1)

    with pytest.raises(RoutingError, match=r"M1\.b"):
        route.route(geometry, tech, template, ["A", "B"], work_limit=WORK, log=quiet)


def walled(tech, template, wall_tracks):
    """Net A on either side of net B; B stands on the given tracks in the middle of the cell."""
    width = SITES * template.site_width
    strips = [
        strip("A", "n", 100, [1, 2], tech, template),
        strip("A", "n", width - 100, [1, 2], tech, template),
    ]
    for kind, tracks in zip(("n", "p"), wall_tracks):
        strips.append(strip("B", kind, width // 2, tracks, tech, template))
    return devices.Geometry(width=width, strips=strips)


def test_walled_net_crosses_on_metal2(tech, template):
    # B's two strips overlap on track 4, so Metal1 of B runs from track 1 to
    # track 7 and A has no Metal1 track left to cross it on.
    geometry = walled(tech, template, ([1, 2, 3, 4], [4, 5, 6, 7]))

    result = route.route(geometry, tech, template, ["A", "B"], work_limit=WORK, log=quiet)

    assert any(element.key[0] == "h2" and net == "A" for element, net in result.used)


def test_low_wall_routes(tech, template):
    geometry = walled(tech, template, ([1, 2],))

    assert isinstance(route.route(geometry, tech, template, ["A", "B"], work_limit=WORK, log=quiet), Routing)


def test_supply_on_rail_only(tech, template):
    # In an N-only cell the VDD port has nothing to join but its own rail.
    geometry = devices.Geometry(
        width=SITES * template.site_width,
        strips=[strip("A", "n", 100, [1, 2], tech, template), strip("VSS", "n", 250, [1, 2], tech, template)],
    )

    result = route.route(geometry, tech, template, ["A", "VDD", "VSS"], work_limit=WORK, log=quiet)

    assert isinstance(result, Routing)


# second negotiation, without access points held

def fail_when_holding(monkeypatch, work, spans):
    """Candidates that fail with the given work wherever access points are held."""
    build = route.candidatesmod.build
    reserves = []

    def failing(problem, tech, template, log, reserve=True):
        reserves.append(reserve)
        if reserve:
            raise RoutingError("held access points leave no routing", work, spans)
        return build(problem, tech, template, log, reserve)

    monkeypatch.setattr(route.candidatesmod, "build", failing)
    return reserves


def test_width_that_fails_with_access_held_is_tried_without(tech, template, monkeypatch):
    reserves = fail_when_holding(monkeypatch, 1.5, None)
    lines = []

    result = route.route(strip_pair(tech, template, closer=0), tech, template, ["A", "B"], work_limit=WORK,
                         log=lines.append)

    assert reserves == [True, False]
    assert "route: held access points leave no routing; negotiating again without holding access points" in lines
    assert result.work >= 1.5


def test_second_failure_keeps_the_work_and_faults_of_both(tech, template, monkeypatch):
    fail_when_holding(monkeypatch, 1.5, [(0, 100)])
    # the second negotiation fails as well, with no spans of its own
    plain = route.candidatesmod.build

    def both(problem, tech, template, log, reserve=True):
        if not reserve:
            raise RoutingError("no routing without them either", 2.0)
        return plain(problem, tech, template, log, reserve)

    monkeypatch.setattr(route.candidatesmod, "build", both)

    with pytest.raises(RoutingError, match="no routing without them either") as failed:
        route.route(strip_pair(tech, template, closer=0), tech, template, ["A", "B"], work_limit=WORK, log=quiet)

    assert failed.value.work == 3.5
    assert failed.value.spans == [(0, 100)]


def test_first_failure_that_spends_the_work_is_final(tech, template, monkeypatch):
    reserves = fail_when_holding(monkeypatch, WORK, None)

    with pytest.raises(RoutingError, match="held access points"):
        route.route(strip_pair(tech, template, closer=0), tech, template, ["A", "B"], work_limit=WORK, log=quiet)

    assert reserves == [True]
