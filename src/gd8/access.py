"""Reachable Metal2 access points of a pin, by one definition for our cells and the kit's.

A point lies on a Metal2 track and a Metal1 track. It is reachable when a Via1, with the
kit's Metal1 enclosure in one of its two orientations, lies inside the pin's Metal1 and
keeps V1.b from every other Via1, and a minimum-area Metal2 stripe along the track that
covers the Via1 and a Via2 on a Metal3 track keeps M2.b from all other Metal2 of the cell.
All lengths are in the kit's 5 nm grid units.
"""

from dataclasses import dataclass

import klayout.db as kdb


@dataclass(frozen=True)
class Rules:
    via: int
    m1_side: int
    m1_end: int
    m2_side: int
    m2_end: int
    via2: int
    via2_side: int
    via2_end: int
    m2_width: int
    m2_space: int
    m2_area: int
    via_space: int
    m3_pitch: int
    m3_offset: int
    height: int


def rules(tech, template):
    m2_side, m2_end = tech.enclosure("Via1", "above")
    metal3 = tech.metal("Metal3")
    return Rules(
        via=tech.rule("V1.a") // 2,
        m1_side=tech.rule("V1.c"),
        m1_end=tech.rule("V1.c1"),
        m2_side=m2_side,
        m2_end=m2_end,
        via2=tech.rule("V2.a") // 2,
        via2_side=tech.rule("V2.c"),
        via2_end=tech.rule("V2.c1"),
        m2_width=tech.rule("M2.a"),
        m2_space=tech.rule("M2.b"),
        m2_area=tech.area("M2.d"),
        via_space=tech.rule("V1.b"),
        m3_pitch=metal3.pitch,
        m3_offset=metal3.offset,
        height=template.row_height,
    )


def gap(a, b):
    """Squared gap between two rectangles, or -1 where they overlap or touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx <= 0 and dy <= 0:
        return -1
    return max(dx, 0) ** 2 + max(dy, 0) ** 2


def clear(rect, others, spacing):
    return all(0 <= gap(rect, other) and gap(rect, other) >= spacing**2 for other in others)


def cut(x, y, rules):
    return (x - rules.via, y - rules.via, x + rules.via, y + rules.via)


def landings(x, y, rules):
    """The Metal1 that a Via1 needs, with its end enclosure along x and along y."""
    side = rules.via + rules.m1_side
    end = rules.via + rules.m1_end
    return [(x - end, y - side, x + end, y + side), (x - side, y - end, x + side, y + end)]


def stripes(x, y, rules):
    """Metal2 stripes on the track at x that cover the Via1 at y and a Via2 on a Metal3 track."""
    half = max(rules.m2_width, 2 * (rules.via + rules.m2_side), 2 * (rules.via2 + rules.via2_side)) // 2
    length = -(-rules.m2_area // (2 * half))
    via_low, via_high = y - rules.via - rules.m2_end, y + rules.via + rules.m2_end
    nearest = (y - rules.m3_offset) // rules.m3_pitch
    result = []
    for step in (0, 1, -1):
        y3 = rules.m3_offset + (nearest + step) * rules.m3_pitch
        if step == 0 and y3 != y:
            continue
        low = min(via_low, y3 - rules.via2 - rules.via2_end)
        high = max(via_high, y3 + rules.via2 + rules.via2_end)
        short = max(0, length - (high - low))
        for below in (short // 2, 0, short):
            box = (x - half, low - below, x + half, high + short - below)
            if box[1] >= 0 and box[3] <= rules.height and box not in result:
                result.append(box)
    return result


def region(rects):
    result = kdb.Region()
    for rect in rects:
        result.insert(kdb.Box(*rect))
    return result.merged()


def sites(metal1, xs, ys, rules):
    """Points where a Via1 with its Metal1 enclosure lies inside the pin's Metal1."""
    pin = region(metal1)
    result = []
    for x in xs:
        for y in ys:
            for landing in landings(x, y, rules):
                if (region([landing]) - pin).is_empty():
                    result.append((x, y))
                    break
    return result


def points(metal1, xs, ys, other_metal2, other_vias, rules):
    """Reachable access points of one pin.

    metal1 holds the pin's Metal1, other_metal2 every Metal2 shape of other nets, and
    other_vias every Via1 cut that does not sit on the point itself.
    """
    result = []
    for x, y in sites(metal1, xs, ys, rules):
        via = cut(x, y, rules)
        if not clear(via, [v for v in other_vias if v != via], rules.via_space):
            continue
        if any(clear(stripe, other_metal2, rules.m2_space) for stripe in stripes(x, y, rules)):
            result.append((x, y))
    return result
