"""Row template values, and the row height and VDD-edge pSD band of every cell as drawn."""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from gd8 import build, route
from gd8.draw import SCALE

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gd8_inv_1", "gd8_tap_1", "gd8_fill_1", "gd8_fill_2"]


@pytest.fixture(scope="module")
def built(tech, template, tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    for name in CELLS:
        build.build_cell(name, out, tech, template, cells_dir=ROOT / "cells")
    return out


def lef_size(text):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise ValueError("LEF has no SIZE")
    return float(match.group(1)), float(match.group(2))


def boundary(path, tech, name):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*tech.layer("prBoundary.boundary"))
    if index is None:
        raise ValueError(f"{path}: no prBoundary")
    box = kdb.Region(layout.cell(name).begin_shapes_rec(index)).bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


# template
def test_grid_follows_the_pitches(template):
    assert template.site_width * 5 == 480
    assert template.row_height * 5 == 3360
    assert [y * 5 for y in template.tracks[1:8]] == [420 * k for k in range(1, 8)]
    assert [x * 5 for x in template.m2_tracks(3 * template.site_width)] == [240, 720, 1200]


def test_rail_and_edges_inside_their_windows(template):
    assert template.rail_width * 5 == 280
    low, high = template.well_window
    assert low <= template.well_edge <= high
    assert template.nmos_bottom + template.nmos_max_width < template.well_edge
    assert template.pmos_top - template.pmos_max_width > template.well_edge


def test_values_in_the_template_document(tech, template):
    nm = {
        "nmos_bottom": 270, "pmos_top": 3090, "nmos_max_width": 770, "pmos_max_width": 1190,
        "well_edge": 1470, "nwell_top": 3670, "nwell_overhang": 240, "psd_top": 3390,
        "activ_margin": 105, "poly_margin": 90, "m1_margin": 90, "m2_margin": 105,
        "tie_psd_inset": 155, "contacted_width": 300, "pad_half": 150, "tap_psd_bottom": 3080,
    }
    assert {key: getattr(template, key) * 5 for key in nm} == nm
    assert [v * 5 for v in template.well_window] == [1350, 1590]
    assert [v * 5 for v in template.ptie] == [270, 570, 420]
    assert [v * 5 for v in template.ntie] == [2750, 3050, 2900]
    assert route.pad_shift(tech, template, 26) * 5 == 135


# row height of every cell
@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_is_one_row_high(name, template):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    width, height = lef_size(text)
    assert round(height * 200) == template.row_height
    assert round(width * 200) % template.site_width == 0
    assert "SITE gd8Site ;" in text


@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_one_row_high(name, built, tech, template):
    width, height = boundary(built / "gds" / f"{name}.gds", tech, name)
    assert round(height * 200) == template.row_height
    lef_width, lef_height = lef_size((built / "lef" / f"{name}.lef").read_text())
    assert (lef_width, lef_height) == pytest.approx((width, height))


# pSD band along the VDD edge
def psd_band_gaps(path, tech, template, name):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*tech.layer("pSD.drawing"))
    if index is None:
        raise ValueError(f"{path}: no pSD")
    width, _ = boundary(path, tech, name)
    band = kdb.Region(kdb.Box(0, template.tap_psd_bottom * SCALE, round(width / layout.dbu), template.psd_top * SCALE))
    return band - kdb.Region(layout.cell(name).begin_shapes_rec(index))


@pytest.mark.parametrize("name", CELLS)
def test_psd_band_spans_every_cell(name, built, tech, template):
    # Rows of any cells then share an unbroken band of pSD across their VDD rail.
    assert psd_band_gaps(built / "gds" / f"{name}.gds", tech, template, name).is_empty()


def test_psd_band_gap_is_found(built, tech, template, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "gd8_fill_2.gds"))
    index = layout.find_layer(*tech.layer("pSD.drawing"))
    cell = layout.cell("gd8_fill_2")
    cell.shapes(index).clear()
    cell.shapes(index).insert(kdb.Box(0, 0, 480, template.psd_top * SCALE))
    path = tmp_path / "gd8_fill_2.gds"
    layout.write(str(path))
    gaps = psd_band_gaps(path, tech, template, "gd8_fill_2")
    assert gaps.bbox() == kdb.Box(480, template.tap_psd_bottom * SCALE, 960, template.psd_top * SCALE)


def test_lef_without_size_is_refused():
    with pytest.raises(ValueError):
        lef_size("MACRO x\n  CLASS CORE ;\nEND x\n")


def test_layout_without_boundary_is_refused(tmp_path, tech):
    layout = kdb.Layout()
    layout.create_cell("bare")
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        boundary(path, tech, "bare")


def test_layout_without_psd_is_refused(tmp_path, tech, template):
    layout = kdb.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*tech.layer("prBoundary.boundary"))).insert(kdb.Box(0, 0, 480, 3360))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        psd_band_gaps(path, tech, template, "bare")
