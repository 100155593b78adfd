"""Row template values, and the row height of every cell as its boundary and LEF give it."""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from gd8 import build, route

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
        "tie_psd_inset": 155, "contacted_width": 300, "pad_half": 150,
    }
    assert {key: getattr(template, key) * 5 for key in nm} == nm
    assert [v * 5 for v in template.well_window] == [1350, 1590]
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
