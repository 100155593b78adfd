"""Schematic reader faults, finger folding and P and N pairing into columns."""

import pytest

from gd8 import build, netlist
from gd8.netlist import NetlistError

INVERTER = """\
.subckt gd8_test_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends gd8_test_1
"""

NAND = """\
.subckt gd8_test_1 A B Y VDD VSS
XMN1 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends gd8_test_1
"""


def schematic(tmp_path, text):
    path = tmp_path / "gd8_test_1.spice"
    path.write_text(text)
    return path


# reader

def test_reads_inverter(tmp_path):
    cell = netlist.read(schematic(tmp_path, INVERTER), "gd8_test_1")

    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.kind, d.width, d.length) for d in cell.devices] == [("n", 148, 26), ("p", 224, 26)]


def test_missing_schematic(tmp_path):
    with pytest.raises(NetlistError, match="schematic is missing"):
        netlist.read(tmp_path / "gd8_none_1.spice")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("sg13_lv_nmos", "sg13_hv_nmos", "model sg13_hv_nmos"),
        ("l=0.13u", "l=0.135u", "10 nm"),
        ("A Y VDD VSS", "A Y VSS", "port VDD is missing"),
    ],
    ids=["unknown model", "odd length", "no VDD port"],
)
def test_schematic_faults(tmp_path, old, new, message):
    path = schematic(tmp_path, INVERTER.replace(old, new, 1))

    with pytest.raises(NetlistError, match=message):
        netlist.read(path)


def test_pininfo_gives_directions(tmp_path):
    text = INVERTER.replace("VSS\n", "VSS\n*.PININFO A:O Y:I VDD:B VSS:B\n", 1)
    cell = netlist.read(schematic(tmp_path, text), "gd8_test_1")

    assert build.directions(cell) == {"A": "OUTPUT", "Y": "INPUT"}


def test_directions_without_pininfo(tmp_path):
    cell = netlist.read(schematic(tmp_path, INVERTER), "gd8_test_1")

    assert build.directions(cell) == {"A": "INPUT", "Y": "OUTPUT"}


@pytest.mark.parametrize("info, message", [("A:X", "pin direction"), ("Z:I", "not ports")],
                         ids=["unknown letter", "unknown port"])
def test_pininfo_faults(tmp_path, info, message):
    text = INVERTER.replace("VSS\n", f"VSS\n*.PININFO {info}\n", 1)

    with pytest.raises(NetlistError, match=message):
        netlist.read(schematic(tmp_path, text))


# folding

@pytest.mark.parametrize("model, width", [("sg13_lv_nmos", "2.005u"), ("sg13_lv_pmos", "3.335u")])
def test_fold_into_equal_fingers(tmp_path, template, model, width):
    kind = netlist.MODELS[model]
    bulk = "VSS" if kind == "n" else "VDD"
    text = f".subckt gd8_test_1 A Y VDD VSS\nXM Y A {bulk} {bulk} {model} w={width} l=0.13u\n.ends\n"
    device = netlist.read(schematic(tmp_path, text)).devices[0]
    band = template.nmos_max_width if kind == "n" else template.pmos_max_width

    fingers = netlist.fold(device, band, template.contacted_width)
    widths = [f.width for f in fingers]

    assert device.width % 2 == 1
    assert len(fingers) == -(-device.width // band)
    assert sum(widths) == device.width
    assert max(widths) <= band
    assert max(widths) - min(widths) <= 1


def test_narrow_device_stays_whole(tmp_path, template):
    device = netlist.read(schematic(tmp_path, INVERTER)).devices[0]

    assert [f.width for f in netlist.fold(device, template.nmos_max_width, template.contacted_width)] == [148]


# columns

def test_columns_pair_by_gate(tmp_path, template):
    cell = netlist.read(schematic(tmp_path, NAND))

    result = netlist.columns(cell, template)

    assert sorted(c.gate for c in result) == ["A", "B"]
    for column in result:
        assert column.n.gate == column.p.gate == column.gate
        assert column.n.kind == "n" and column.p.kind == "p"


# library files of many subcircuits

@pytest.mark.parametrize("first, second", [(INVERTER, NAND.replace("gd8_test_1", "gd8_nand_1")),
                                           (NAND.replace("gd8_test_1", "gd8_nand_1"), INVERTER)],
                         ids=["named first", "named second"])
def test_library_gives_the_named_subcircuit(tmp_path, first, second):
    path = tmp_path / "library.spice"
    path.write_text("* a library\n" + first + "\n" + second)

    nand = netlist.read(path, "gd8_nand_1")
    inverter = netlist.read(path, "gd8_test_1")

    assert nand.name == "gd8_nand_1" and len(nand.devices) == 4
    assert inverter.name == "gd8_test_1" and len(inverter.devices) == 2


def test_library_without_the_name_fails(tmp_path):
    path = tmp_path / "library.spice"
    path.write_text(INVERTER + NAND.replace("gd8_test_1", "gd8_nand_1"))

    with pytest.raises(NetlistError, match="no subcircuit gd8_none_1"):
        netlist.read(path, "gd8_none_1")


def test_library_skips_what_it_cannot_read_in_other_subcircuits(tmp_path):
    path = tmp_path / "library.spice"
    path.write_text(INVERTER.replace("sg13_lv_nmos", "sg13_hv_nmos") + NAND.replace("gd8_test_1", "gd8_nand_1"))

    assert len(netlist.read(path, "gd8_nand_1").devices) == 4
    with pytest.raises(NetlistError, match="model sg13_hv_nmos"):
        netlist.read(path, "gd8_test_1")
