"""Whole-cell builds: the same input gives the same files, and a failed route writes none."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gd8 import build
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
