"""The routed block's report and netlist, on small cases and broken inputs."""

import importlib.util
import math
from pathlib import Path

import pytest

from gd8 import rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LIMITS = ROOT / "signoff" / "gd8.limits.toml"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load("report")
make_netlist = load("make_netlist")


# detailed route log
def test_log_figures():
    text = (CASES / "route.log").read_text()
    assert report.pins_without_access(text) == 0
    assert report.route_violations(text) == 0


@pytest.mark.parametrize("first, last", [(1, 0), (0, 2)])
def test_violations_are_the_last_count(first, last):
    text = (CASES / "route.log").read_text()
    text = text.replace("violations = 1.", f"violations = {first}.").replace("violations = 0.", f"violations = {last}.")
    assert report.route_violations(text) == last


def test_pins_without_access_add_cells_and_macros():
    text = (CASES / "route.log").read_text().replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp = 2")
    text = text.replace("#macroNoAp             = 0", "#macroNoAp = 1")
    assert report.pins_without_access(text) == 3


@pytest.mark.parametrize("figure, old, new, message", [
    ("pins_without_access", "[INFO DRT-0166] Complete pin access.\n", "", "has no 'Complete pin access.'"),
    ("pins_without_access", "#stdCellPinNoAp        = 0\n", "", "no single count #stdCellPinNoAp"),
    ("pins_without_access", "#macroNoAp             = 0", "#macroNoAp = none", "no single count #macroNoAp"),
    ("route_violations", "[INFO DRT-0194] Start detail routing.", "", "no 'Start detail routing.'"),
    ("route_violations", "[INFO DRT-0198] Complete detail routing.", "", "has no 'Complete detail routing.'"),
    ("route_violations", "Number of violations = 0.", "Number of violations = many.", "unreadable violation count"),
])
def test_garbled_log_fails(figure, old, new, message):
    text = (CASES / "route.log").read_text()
    assert old in text
    with pytest.raises(report.ReportError, match=message):
        getattr(report, figure)(text.replace(old, new))


def test_missing_log_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read(tmp_path / "5_2_route.log", "detailed route log")


# taps
def placed_case():
    return report.components((CASES / "taps.def").read_text()), report.macro_sizes(CASES / "cells.lef")


def test_def_components():
    placed, sizes = placed_case()
    assert [name for name, *_ in placed] == ["tap_low", "near", "far", "upper", "filler"]
    assert placed[2] == ("far", "gd8_inv_1", 9.6, 0.0, "N")
    assert sizes["gd8_inv_1"] == (1.44, 3.36)


def test_tap_distances_per_well():
    placed, sizes = placed_case()
    ties = {"substrate": (0.48, 0.5), "nwell": (0.48, 2.5)}
    found = report.tap_distances(placed, sizes, ties, 0.48)
    nwell = dict((name, bound) for bound, name in found["nwell"])
    # The flipped row shares the VDD rail, and so the NWell, with the tap's row.
    assert nwell["upper"] == report.ceil_nm(math.dist((15.84, 3.36 + 3.36), (0.48, 2.5)))
    assert nwell["far"] == report.ceil_nm(math.dist((11.04, 0.0), (0.48, 2.5)))
    assert report.worst(found["nwell"])[1] == "upper"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_distance_in_both_orders(order):
    distances = [(18.5, "left"), (19.25, "right")][::order]
    assert report.worst(distances) == (19.25, "right")


def tap_row(cell_x):
    """A tap whose tie sits at its origin, and one cell 5.6 um high whose far corner is
    19.2 um across and 5.6 um up from the tie when cell_x is 18.72 um, 20 um away."""
    placed = [("tap", "gd8_tap_1", 0.0, 0.0, "N"), ("cell", "gd8_fill_1", cell_x, 0.0, "N")]
    sizes = {"gd8_tap_1": (0.96, 5.6), "gd8_fill_1": (0.48, 5.6)}
    found = report.tap_distances(placed, sizes, {"substrate": (0.0, 0.0)}, 0.48)
    return report.worst(found["substrate"])[0]


def test_tap_distance_at_the_limit_passes():
    distance = tap_row(18.72)
    assert distance == 20.0
    assert rows.judge(LIMITS, "block", {"pins_without_access": 0, "route_violations": 0,
                                        "max_tap_distance_um": distance})[1]


def test_tap_distance_just_past_the_limit_fails():
    distance = tap_row(18.725)
    assert distance == 20.005
    lines, met = rows.judge(LIMITS, "block", {"pins_without_access": 0, "route_violations": 0,
                                              "max_tap_distance_um": distance})
    assert not met
    assert "row block_taps missed: block.max_tap_distance_um = 20.005 against max 20" in lines


def test_row_without_a_tap_fails():
    placed, sizes = placed_case()
    placed = [item for item in placed if item[0] != "tap_low"]
    with pytest.raises(report.ReportError, match="no gd8_tap_1 ties"):
        report.tap_distances(placed, sizes, {"substrate": (0.48, 0.5)}, 0.48)


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 5 ;", "COMPONENTS 6 ;", "COMPONENTS says 6 and holds 5"),
    ("+ PLACED ( 4800 0 ) N", "+ UNPLACED", "unplaced or unreadable component"),
    ("+ PLACED ( 4800 0 ) N", "+ PLACED ( 48x0 0 ) N", "unplaced or unreadable component"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("END COMPONENTS", "END COMPONENT", "no COMPONENTS section"),
])
def test_garbled_def_fails(old, new, message):
    text = (CASES / "taps.def").read_text()
    assert old in text
    with pytest.raises(report.ReportError, match=message):
        report.components(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 1.44 BY 3.36 ;\n", "", "MACRO gd8_inv_1 has no SIZE"),
    ("SIZE 1.44 BY", "SIZE 1.4a BY", "is not a number"),
    ("END gd8_fill_1\nEND LIBRARY\n", "", "ends inside MACRO gd8_fill_1"),
])
def test_garbled_lef_fails(tmp_path, old, new, message):
    text = (CASES / "cells.lef").read_text()
    assert old in text
    garbled = tmp_path / "cells.lef"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(report.ReportError, match=message):
        report.macro_sizes(garbled)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.macro_sizes(tmp_path / "gd8.lef")


def test_unknown_master_fails():
    placed, sizes = placed_case()
    del sizes["gd8_fill_1"]
    with pytest.raises(report.ReportError, match="gd8_fill_1 is not in the LEF"):
        report.tap_distances(placed, sizes, {"substrate": (0.48, 0.5)}, 0.48)


def test_missing_flow_fails(tmp_path, capsys):
    assert report.main(["--flow", str(tmp_path / "flow")]) == 1
    assert "missing" in capsys.readouterr().err


# limits
def test_unmeasured_row_fails():
    lines, met = rows.judge(LIMITS, "block", {"pins_without_access": 0, "route_violations": 0})
    assert not met
    assert "row block_taps missed: block.max_tap_distance_um was not measured" in lines


def test_missing_limits_fail(tmp_path):
    with pytest.raises(rows.RowError, match="missing"):
        rows.judge(tmp_path / "none.toml", "block", {})


# netlist
def test_netlist_uses_every_logic_cell():
    cells = make_netlist.logic_cells(ROOT / "lib" / "gd8_tt_1p20V_25C.lib")
    assert cells == ["gd8_inv_1"]
    text = make_netlist.verilog(cells)
    assert text.count("gd8_inv_1 ") == make_netlist.CHAINS * make_netlist.STAGES


def test_netlist_refuses_a_cell_it_cannot_place():
    with pytest.raises(make_netlist.NetlistError, match="gd8_nand2_1 have no place"):
        make_netlist.verilog(["gd8_inv_1", "gd8_nand2_1"])


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (gd8) { cell (gd8_inv_1) { area : 1;\n")
    with pytest.raises(make_netlist.NetlistError, match="cannot parse"):
        make_netlist.logic_cells(broken)
    with pytest.raises(make_netlist.NetlistError, match="missing"):
        make_netlist.logic_cells(tmp_path / "none.lib")


# platform
platform = load("make_platform")


def test_merged_lef_puts_the_site_first():
    text = platform.merged_lef(ROOT / "lef" / "gd8_site.lef", [ROOT / "lef" / "gd8_inv_1.lef"])
    assert text.index("SITE gd8Site") < text.index("MACRO gd8_inv_1")
    assert text.count("VERSION") == 1 and text.count("END LIBRARY") == 1


def test_row_values_follow_the_template(tech, template):
    text = platform.row_tcl(template)
    assert "set gd8_rail_width 0.28" in text
    assert "set gd8_vertical_offset 0.24" in text
    assert "set gd8_metal1_pitch 0.42" in text


def test_platform_without_the_flow_fails(tech, tmp_path):
    with pytest.raises(platform.PlatformError, match="flow file is missing"):
        platform.assemble(tmp_path / "platform", ROOT / "lef", tmp_path / "noflow", tech)


def test_truncated_lef_is_refused(tmp_path):
    cut = tmp_path / "gd8_inv_1.lef"
    cut.write_text((ROOT / "lef" / "gd8_inv_1.lef").read_text().replace("END LIBRARY", ""))
    with pytest.raises(platform.PlatformError, match="no END LIBRARY"):
        platform.merged_lef(ROOT / "lef" / "gd8_site.lef", [cut])
