"""LEF pins of gd8_inv_1 against the drawn GDS, and the writer's refusal of a bad GDS."""

import re
import shutil

import klayout.db as kdb
import pytest

from gd8 import lef
from gd8.lef import LefError

NAME = "gd8_inv_1"
PORTS = ["A", "Y", "VDD", "VSS"]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}


def gds_of(folder):
    return folder / "gds" / f"{NAME}.gds"


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(NAME)


def probe(point):
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def lef_pins(text, dbu):
    """Pin name to (layers, region) from the PORT rectangles, in GDS database units."""
    pins = {}
    name = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = (set(), kdb.Region())
        elif name and words[:2] == ["END", name]:
            name = None
        elif name and words[:1] == ["LAYER"]:
            layer = words[1]
            pins[name][0].add(layer)
        elif name and words[:1] == ["RECT"]:
            left, bottom, right, top = (round(float(value) / dbu) for value in words[1:5])
            pins[name][1].insert(kdb.Box(left, bottom, right, top))
    return pins


@pytest.fixture(scope="module")
def drawn(inverter, tech):
    layout, cell = read_gds(gds_of(inverter))
    metal1 = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1.drawing")))).merged()
    labels = {}
    for shape in cell.shapes(layout.find_layer(*tech.layer("Metal1.text"))).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    text = (inverter / "lef" / f"{NAME}.lef").read_text()
    return metal1, labels, lef_pins(text, layout.dbu)


def test_every_port_is_a_pin(drawn):
    _, labels, pins = drawn

    assert sorted(pins) == sorted(PORTS)
    assert sorted(labels) == sorted(PORTS)


@pytest.mark.parametrize("port", PORTS)
def test_pin_on_metal1_of_its_net(drawn, port):
    metal1, labels, pins = drawn
    layers, shapes = pins[port]
    net = metal1.interacting(probe(labels[port]))

    assert layers == {"Metal1"}
    assert not shapes.is_empty()
    assert (shapes - net).is_empty()
    for other, point in labels.items():
        if other != port:
            assert net.interacting(probe(point)).is_empty(), f"{port} shares Metal1 with {other}"


def test_pins_do_not_overlap(drawn):
    _, _, pins = drawn

    for first in PORTS:
        for second in PORTS:
            if first < second:
                assert (pins[first][1] & pins[second][1]).is_empty(), (first, second)


# rewriting from a copy

def test_copy_gives_same_lef(inverter, tech, template, tmp_path):
    copy = tmp_path / f"{NAME}.gds"
    shutil.copyfile(gds_of(inverter), copy)

    text = lef.macro(copy, NAME, PORTS, DIRECTIONS, tech, template)

    assert text == (inverter / "lef" / f"{NAME}.lef").read_text()


# faults in the GDS

def test_missing_label_raises(inverter, tech, template, tmp_path):
    layout, cell = read_gds(gds_of(inverter))
    texts = cell.shapes(layout.find_layer(*tech.layer("Metal1.text")))
    for shape in [s for s in texts.each() if s.is_text() and s.text.string == "A"]:
        texts.erase(shape)
    copy = tmp_path / f"{NAME}.gds"
    layout.write(str(copy))

    with pytest.raises(LefError, match="pin A has no label"):
        lef.macro(copy, NAME, PORTS, DIRECTIONS, tech, template)


@pytest.mark.parametrize("fault", ["missing", "garbage", "truncated"])
def test_unreadable_gds_raises(inverter, tech, template, tmp_path, fault):
    path = tmp_path / f"{NAME}.gds"
    if fault == "garbage":
        path.write_bytes(b"\x00\x06\x00\x02" + b"not a stream " * 20)
    elif fault == "truncated":
        path.write_bytes(gds_of(inverter).read_bytes()[:300])

    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.macro(path, NAME, PORTS, DIRECTIONS, tech, template)
