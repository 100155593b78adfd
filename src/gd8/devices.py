"""Device geometry of a placement: diffusion, gate lines and source or drain contact strips."""

from dataclasses import dataclass, field

KINDS = ("n", "p")


@dataclass
class Strip:
    net: str
    kind: str
    x: int
    tracks: list
    rects: list
    contacts: list


@dataclass
class Gate:
    index: int
    net: str
    x: int
    length: int
    low: int
    high: int
    rows: tuple


@dataclass
class Geometry:
    width: int
    activ: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)


def band(kind, finger_width, template):
    if kind == "n":
        return template.nmos_bottom, template.nmos_bottom + finger_width
    return template.pmos_top - finger_width, template.pmos_top


def contact_tracks(low, high, template):
    reach = template.contact // 2 + template.contact_activ
    return [k for k in range(1, 8) if template.tracks[k] - reach >= low and template.tracks[k] + reach <= high]


def strip_rects(kind, x, tracks, template, endcap):
    """A contact strip with a widened foot at the rail end.

    The foot takes its endcap enclosure on the two sides, so the strip can stop flush with
    the outermost contact and keep M1.b from a rail of another net.
    """
    half = template.contact // 2
    ys = [template.tracks[k] for k in tracks]
    outer = min(ys) if kind == "n" else max(ys)
    foot = (x - half - endcap, outer - half, x + half + endcap, outer + half)
    if kind == "n":
        body = (x - half, min(ys) - half, x + half, max(ys) + half + endcap)
    else:
        body = (x - half, min(ys) - half - endcap, x + half, max(ys) + half)
    return [foot, body]


def build(placement, tech, template):
    geometry = Geometry(width=placement.width)
    contact_row = tech.rule("Cnt.f") + tech.rule("Cnt.a") + tech.rule("Cnt.c")
    contact_offset = tech.rule("Cnt.f") + template.contact // 2
    step = tech.rule("Act.c")
    endcap = tech.rule("M1.c1")
    gate_endcap = tech.rule("Gat.c")
    columns = placement.columns

    for placed in columns:
        for rows, net, length in placed.column.gates():
            spans = [band(k, placed.finger(k).width, template) for k in rows]
            geometry.gates.append(
                Gate(
                    index=len(geometry.gates),
                    net=net,
                    x=placed.x,
                    length=length,
                    low=min(s[0] for s in spans) - gate_endcap,
                    high=max(s[1] for s in spans) + gate_endcap,
                    rows=rows,
                )
            )

    for kind in KINDS:
        row = [(i, p) for i, p in enumerate(columns) if p.finger(kind) is not None]
        for position, (index, placed) in enumerate(row):
            finger = placed.finger(kind)
            low, high = band(kind, finger.width, template)
            half = finger.length // 2
            left_edge, right_edge = placed.x - half, placed.x + half

            # left side
            previous = row[position - 1] if position > 0 else None
            shared_left = (
                previous is not None
                and previous[0] == index - 1
                and previous[1].right(kind) == placed.left(kind)
            )
            if shared_left:
                other = previous[1]
                other_edge = other.x + other.finger(kind).length // 2
                if finger.width <= other.finger(kind).width:
                    activ_left = other_edge
                else:
                    activ_left = left_edge - step
            else:
                activ_left = left_edge - contact_row
                add_strip(geometry, placed.left(kind), kind, left_edge - contact_offset, low, high, template, endcap)

            # right side
            following = row[position + 1] if position + 1 < len(row) else None
            shared_right = (
                following is not None
                and following[0] == index + 1
                and following[1].left(kind) == placed.right(kind)
            )
            if shared_right:
                other = following[1]
                other_edge = other.x - other.finger(kind).length // 2
                if finger.width <= other.finger(kind).width:
                    activ_right = other_edge
                else:
                    activ_right = right_edge + step
                if placement.contacted.get(placed.right(kind), True):
                    other_low, other_high = band(kind, other.finger(kind).width, template)
                    middle = (right_edge + other_edge) // 2
                    add_strip(
                        geometry, placed.right(kind), kind, middle,
                        max(low, other_low), min(high, other_high), template, endcap,
                    )
            else:
                activ_right = right_edge + contact_row
                add_strip(geometry, placed.right(kind), kind, right_edge + contact_offset, low, high, template, endcap)

            geometry.activ.append((kind, (activ_left, low, activ_right, high)))
    return geometry


def add_strip(geometry, net, kind, x, low, high, template, endcap):
    tracks = contact_tracks(low, high, template)
    if not tracks:
        raise ValueError(f"diffusion of {net} at x={x} has no room for a contact")
    half = template.contact // 2
    contacts = [(x - half, template.tracks[k] - half, x + half, template.tracks[k] + half) for k in tracks]
    geometry.strips.append(
        Strip(net=net, kind=kind, x=x, tracks=tracks, rects=strip_rects(kind, x, tracks, template, endcap),
              contacts=contacts)
    )
