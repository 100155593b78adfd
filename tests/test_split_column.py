"""Split columns: where split_pads puts both gate contacts, and what the kit's DRC deck says of it.

We draw one split column with the PMOS finger at the widest width that split_pads accepts and
one 10 nm wider, both with the pads on the pair offered at the narrower width, and run
signoff's DRC on the two. The first must be clean and the second must fail on its pad.
"""

import json
import subprocess
from pathlib import Path

import pytest

from gd8 import build, devices, lef, netlist, place
from gd8.draw import Canvas, pins, row_layers
from gd8.tech import to_units

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/split_column.toml"
LAYOUTS = ROOT / "build" / "cases" / "split"
REPORT = ROOT / "build" / "signoff" / "split_column" / "report.json"

LENGTH_UM = 0.13
NMOS_WIDTH_UM = 0.77
PADS = (5, 3)
SITES = 3
CLEAN = "split_column_077"
FAULTY = "split_column_078"
PMOS_WIDTHS_UM = {CLEAN: 0.77, FAULTY: 0.78}
PAD_RULES = {"Cnt.e", "Gat.d"}


def units(value_um):
    return to_units(value_um, "split column")


# model

def test_pmos_finger_boundary(tech, template):
    n_width = units(NMOS_WIDTH_UM)

    assert place.split_pads(units(PMOS_WIDTHS_UM[CLEAN]), n_width, tech, template) == [PADS]
    assert place.split_pads(units(PMOS_WIDTHS_UM[FAULTY]), n_width, tech, template) == []


def test_nmos_finger_boundary(tech, template):
    p_width = template.pmos_max_width

    offered = place.split_pads(p_width, units(0.35), tech, template)

    assert offered
    assert {n_track for _, n_track in offered} == {2}
    assert place.split_pads(p_width, units(0.36), tech, template) == []


# layout

def draw_split_column(name, ports, p_width, n_width, length, pads, tech, template, path):
    canvas = Canvas(name, tech)
    width = SITES * template.site_width
    row_layers(canvas, template, width)
    x = width // 2
    half = length // 2
    contact = template.contact // 2
    endcap = tech.rule("M1.c1")
    wire = tech.rule("M1.a") // 2
    rail = template.rail_width // 2

    # diffusion and contact strips
    contact_row = tech.rule("Cnt.f") + tech.rule("Cnt.a") + tech.rule("Cnt.c")
    contact_offset = tech.rule("Cnt.f") + contact
    geometry = devices.Geometry(width=width)
    for kind, finger, source, drain in (("p", p_width, "VDD", "X"), ("n", n_width, "VSS", "Y")):
        low, high = devices.band(kind, finger, template)
        canvas.rect("Activ", (x - half - contact_row, low, x + half + contact_row, high))
        devices.add_strip(geometry, source, kind, x - half - contact_offset, low, high, template, endcap)
        devices.add_strip(geometry, drain, kind, x + half + contact_offset, low, high, template, endcap)
    anchors = {}
    for strip in geometry.strips:
        for rect in strip.rects:
            canvas.rect("Metal1", rect, strip.net)
        for rect in strip.contacts:
            canvas.rect("Cont", rect)
        anchors[strip.net] = (strip.x, template.tracks[strip.tracks[0]])

    # source straps to the rails
    for strip in geometry.strips:
        foot = strip.rects[0]
        if strip.net == "VSS":
            canvas.rect("Metal1", (strip.x - wire, rail, strip.x + wire, foot[3]), strip.net)
        elif strip.net == "VDD":
            canvas.rect("Metal1", (strip.x - wire, foot[1], strip.x + wire, template.row_height - rail), strip.net)

    # gate lines, cut between the bands
    gate_endcap = tech.rule("Gat.c")
    p_track, n_track = pads
    p_low = devices.band("p", p_width, template)[0]
    n_high = devices.band("n", n_width, template)[1]
    p_pad_y, n_pad_y = template.tracks[p_track], template.tracks[n_track]
    canvas.rect("GatPoly", (x - half, min(p_pad_y, p_low - gate_endcap), x + half, template.pmos_top + gate_endcap))
    canvas.rect("GatPoly", (x - half, template.nmos_bottom - gate_endcap, x + half, max(n_pad_y, n_high + gate_endcap)))

    # gate pads
    # The pad's Metal1 has no wire to lean on here, so it is stretched along the track to
    # M1.d on its own. It stays M1.b clear of the strips, which end one track away.
    pad = max(template.pad_half, half)
    pad_m1 = max(contact + endcap, -(-tech.area("M1.d") // (4 * contact)))
    for net, y in (("A", p_pad_y), ("B", n_pad_y)):
        canvas.rect("GatPoly", (x - pad, y - template.pad_half, x + pad, y + template.pad_half))
        canvas.rect("Cont", (x - contact, y - contact, x + contact, y + contact))
        canvas.rect("Metal1", (x - pad_m1, y - contact, x + pad_m1, y + contact), net)
        anchors[net] = (x, y)

    pins(canvas, ports, template, width, anchors)
    canvas.save(path)
    return canvas


def draw_case(name, tech, template, folder):
    """The case's GDS and LEF in folder/gds and folder/lef, with the ports of its schematic."""
    cell = netlist.read(CASES / f"{name}.spice", name)
    gds = folder / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    canvas = draw_split_column(name, cell.ports, units(PMOS_WIDTHS_UM[name]), units(NMOS_WIDTH_UM),
                               units(LENGTH_UM), PADS, tech, template, gds)
    text = lef.macro(gds, name, cell.ports, build.directions(cell), tech, template)
    lef.write(folder / "lef" / f"{name}.lef", text)
    return canvas


def test_pad_metal_meets_area(tech, template, tmp_path):
    canvas = draw_case(CLEAN, tech, template, tmp_path)

    for net in ("A", "B"):
        (left, bottom, right, top), = canvas.nets[net]
        assert (right - left) * (top - bottom) >= tech.area("M1.d")
        assert (right - left - template.contact) // 2 >= tech.rule("M1.c1")


# sign-off

@pytest.fixture(scope="module")
def drc_report(tech, template):
    build.build_cell("gd8_tap_1", LAYOUTS, tech, template, ROOT / "cells")
    lef.write(LAYOUTS / "lef" / "gd8_site.lef", lef.site(template))
    for name in PMOS_WIDTHS_UM:
        draw_case(name, tech, template, LAYOUTS)

    # A report left by an earlier run would pass for this one if signoff never started
    REPORT.unlink(missing_ok=True)
    result = subprocess.run(
        ["signoff", "run", CONFIG, "--only", "drc"],
        cwd=ROOT, capture_output=True, text=True,
    )
    lines = result.stdout.strip().splitlines()
    verdict = lines[-1] if lines else ""
    assert verdict.startswith("SIGNOFF ") and "ERROR" not in verdict, result.stdout + result.stderr
    assert REPORT.is_file(), f"signoff wrote no {REPORT}"

    # A clean cell has one item under its own name, a failing one an item per rule as CELL/RULE
    try:
        report = json.loads(REPORT.read_text())
        items = report["checks"]["drc"]["items"]
        verdicts = {name: {} for name in PMOS_WIDTHS_UM}
        for item in items:
            cell, _, rule = item["name"].partition("/")
            if cell in verdicts:
                verdicts[cell][rule] = item["status"]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        pytest.fail(f"{REPORT}: no DRC items ({error!r})")
    for name, found in verdicts.items():
        assert found, f"{REPORT}: no DRC item for {name}"
    return verdicts


def test_widest_pmos_finger_is_clean(drc_report):
    assert drc_report[CLEAN] == {"": "pass"}


def test_wider_pmos_finger_fails_at_the_pad(drc_report):
    found = drc_report[FAULTY]
    failed = {rule for rule, status in found.items() if status == "fail"}

    assert "" not in found, found
    assert failed & PAD_RULES, found
    assert failed == set(found) and failed <= PAD_RULES, found
