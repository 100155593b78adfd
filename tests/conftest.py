"""Kit, row template and one build of gd8_inv_1, shared by the whole session."""

from pathlib import Path

import pytest

from gd8 import build, tech as techmod, template as templatemod

CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.fixture(scope="session")
def tech():
    return techmod.load()


@pytest.fixture(scope="session")
def template(tech):
    return templatemod.build(tech)


@pytest.fixture(scope="session")
def inverter(tech, template, tmp_path_factory):
    out = tmp_path_factory.mktemp("inverter")
    build.build_cell("gd8_inv_1", out, tech, template, CELLS)
    return out
