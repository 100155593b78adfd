"""Whole-cell builds: the same input gives the same files, and a failed route writes none."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gd8 import build, netlist, place
from gd8.route import RoutingError

TESTS = Path(__file__).resolve().parent
CELLS = TESTS.parent / "cells"
CASES = TESTS / "cases"


def test_build_repeats_byte_for_byte(tech, template, inverter, tmp_path):
    build.build_cell("gd8_inv_1", tmp_path, tech, template, CELLS)

    for relative in ("gds/gd8_inv_1.gds", "lef/gd8_inv_1.lef"):
        assert (tmp_path / relative).read_bytes() == (inverter / relative).read_bytes(), relative


def test_build_repeats_across_processes(inverter, tmp_path):
    # Another hash seed reorders every set of names, as another machine's process would.
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(TESTS.parent / "src"))
        subprocess.run(
            [sys.executable, "-m", "gd8.build", "--out", str(tmp_path / seed), "--cells-dir", str(CELLS), "gd8_inv_1"],
            check=True, env=environment, capture_output=True,
        )
        for relative in ("gds/gd8_inv_1.gds", "lef/gd8_inv_1.lef"):
            assert (tmp_path / seed / relative).read_bytes() == (inverter / relative).read_bytes(), relative


def test_unroutable_cell_writes_no_views(tech, template, tmp_path, monkeypatch):
    # gd8_cross_2 routes only once its columns are spread; held at its least width it cannot
    monkeypatch.setattr(build, "SPREAD_STEPS", 0)

    with pytest.raises(RoutingError):
        build.build_cell("gd8_cross_2", tmp_path, tech, template, CASES)

    assert not list(tmp_path.rglob("*.gds"))
    assert not list(tmp_path.rglob("*.lef"))


# devices too wide for any cell

WIDE = """\
.subckt gd8_wide_1 A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers}
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def wide_cell(tmp_path, fingers):
    path = tmp_path / "gd8_wide_1.spice"
    path.write_text(WIDE.format(width=fingers * 0.5, fingers=fingers))
    return path


def test_device_past_the_widest_cell_is_refused_by_name(tech, template, tmp_path):
    device = netlist.read(wide_cell(tmp_path, 2), "gd8_wide_1").devices[0]
    most = build.MAX_SITES * template.site_width // place.finger_pitch(device, tech, template)

    build.refuse_wide_devices("gd8_wide_1", netlist.read(wide_cell(tmp_path, most), "gd8_wide_1"), tech, template)
    with pytest.raises(build.BuildError, match=rf"^gd8_wide_1: XN1 folds into {most + 1} fingers"):
        build.refuse_wide_devices("gd8_wide_1", netlist.read(wide_cell(tmp_path, most + 1), "gd8_wide_1"),
                                  tech, template)


def test_wide_device_fails_before_placement(tech, template, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gd8_wide_1.spice").write_text(WIDE.format(width=500, fingers=1))

    with pytest.raises(build.BuildError, match="XN1 folds into 650 fingers"):
        build.build_cell("gd8_wide_1", tmp_path / "out", tech, template, tmp_path / "cells")

    log = (tmp_path / "out" / "log" / "gd8_wide_1.log").read_text()
    assert "place:" not in log and log.startswith("build: failed, gd8_wide_1: XN1 folds into 650 fingers")


# progress

def test_build_prints_each_step_as_it_goes(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "--cells-dir", str(CELLS), "gd8_inv_1"]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("gd8_inv_1: place: width bound")
    assert any(line.startswith("gd8_inv_1: route:") for line in lines)
    assert lines[-1].startswith("build: 1 of 1 cells")
