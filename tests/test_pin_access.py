"""Access points of pins read from LEF, for our cells, small cases and the kit's inverter."""

from pathlib import Path

import pytest

from gd8 import access, rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ENCLOSURE = CASES / "access_enclosure.lef"
SPACING = CASES / "access_spacing.lef"


def pins(name, path, tech, template):
    return access.count(access.read_cell(path, name), tech, template)


def test_enclosure_at_the_rule_keeps_the_point(tech, template):
    assert pins("enclosure_at_rule", ENCLOSURE, tech, template) == {"A": [(48, 336)]}


def test_enclosure_five_nm_short_loses_the_point(tech, template):
    assert pins("enclosure_short", ENCLOSURE, tech, template) == {"A": []}


@pytest.mark.parametrize("cell, found", [
    ("pin_at_spacing", [(144, 336)]),
    ("pin_too_close", []),
    ("obs_at_spacing", [(144, 336)]),
    ("obs_too_close", []),
])
def test_metal2_spacing_to_another_pin_and_to_obs(tech, template, cell, found):
    assert pins(cell, SPACING, tech, template)["A"] == found


@pytest.mark.parametrize("order", [("enclosure_at_rule", "enclosure_short"), ("enclosure_short", "enclosure_at_rule")])
def test_worst_pin_does_not_depend_on_order(tech, template, order):
    counts = {name: pins(name, ENCLOSURE, tech, template) for name in order}
    assert access.worst(counts) == ("enclosure_short", "A", 0)


def test_library_without_signal_pins_fails(tech, template):
    cells = access.library_cells([ROOT / "lef" / "gd8_tap_1.lef", ROOT / "lef" / "gd8_fill_1.lef"])
    with pytest.raises(access.AccessError, match="no signal pin"):
        access.worst({name: access.count(cell, tech, template) for name, cell in cells.items()})


def test_bench_names_the_worst_pin_apart_from_the_figure(capsys):
    assert access.main(["--bench", str(ROOT / "lef" / "gd8_inv_1.lef")]) == 0
    assert capsys.readouterr().out.splitlines() == ["min_points = 2", "# worst signal pin: gd8_inv_1 A"]


@pytest.mark.parametrize("points, met", [(2, True), (1, False)])
def test_pin_access_row_at_and_past_its_limit(points, met):
    assert rows.judge(ROOT / "signoff" / "gd8.limits.toml", "access", {"min_points": points})[1] is met


# garbled inputs
def test_missing_file_raises(tmp_path):
    with pytest.raises(access.AccessError, match="missing"):
        access.read_cell(tmp_path / "absent.lef", "enclosure_at_rule")


def test_missing_macro_raises():
    with pytest.raises(access.AccessError, match="no MACRO gd8_nand2_1"):
        access.read_cell(ENCLOSURE, "gd8_nand2_1")


@pytest.mark.parametrize("old, new, message", [
    ("0.385 1.785 ;", "0.385 ;", "RECT takes 4 values"),
    ("0.385 1.785 ;", "0.385 1.78x ;", "is not a number"),
    ("USE SIGNAL ;", "USE SIGNAL ;\n    TAPERRULE wide ;", "unknown statement TAPERRULE"),
    ("END A", "END B", "END B does not close"),
    ("END enclosure_at_rule", "", "ends inside MACRO enclosure_at_rule"),
])
def test_garbled_lef_raises(tmp_path, old, new, message):
    text = ENCLOSURE.read_text()
    assert old in text
    if new:
        text = text.replace(old, new, 1)
    else:
        text = text[:text.index(old)]
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(text)
    with pytest.raises(access.AccessError, match=message):
        access.read_cell(garbled, "enclosure_at_rule")


# kit cells, read in place
def test_kit_inverter_on_the_kit_tracks(tech, template):
    cell = access.read_cell(tech.root / access.KIT_LEF, "sg13g2_inv_1")
    assert (cell.width, cell.height) == (288, 756)
    counts = access.count(cell, tech, template, tech.metal("Metal2").offset)
    assert sorted(counts) == ["A", "Y"]
    assert all(counts[pin] for pin in ("A", "Y"))


def test_kit_inverter_is_off_our_tracks(tech, template):
    """The kit draws its pins on x = 0.48 k, half a pitch off the gd8 row's Metal2."""
    cell = access.read_cell(tech.root / access.KIT_LEF, "sg13g2_inv_1")
    counts = access.count(cell, tech, template)
    assert counts == {"A": [], "Y": []}


def test_kit_flip_flop_on_the_kit_tracks(tech, template):
    cell = access.read_cell(tech.root / access.KIT_LEF, "sg13g2_dfrbp_1")
    counts = access.count(cell, tech, template, tech.metal("Metal2").offset)
    assert sorted(counts) == ["CLK", "D", "Q", "Q_N", "RESET_B"]
    assert all(counts.values())


def test_site_lef_is_passed_over_and_an_empty_lef_fails(tmp_path):
    site = ROOT / "lef" / "gd8_site.lef"
    assert access.library_cells([site]) == {}
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(access.AccessError, match="neither a MACRO nor a SITE"):
        access.library_cells([site, empty])
