"""The generator benchmark: build logs, the fixtures it builds and the kit cells it reads in place."""

import csv
import os
import re
from pathlib import Path

import pytest

from gd8 import benchmark

ROOT = Path(__file__).resolve().parent.parent

NAND2_1 = """MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END sg13g2_nand2_1
"""
NAND2_2 = NAND2_1.replace("nand2_1", "nand2_2").replace("1.92", "2.88")

LOG = """place width: OPTIMAL, objective 234, work 0.50
place span: OPTIMAL, objective 0, work 0.25
place: 1 columns, width 1.44 um, optimal
route: optimal, objective 242, 1 rounds, work 2.00
"""


def test_log_gives_width_work_and_rounds():
    assert benchmark.read_log(LOG) == (1.44, 2.75, 1)


def test_build_total_counts_failed_attempts():
    spread = LOG + "place: spread to 1.92 um\nbuild: x, work 9.50 of 120 units\n"

    assert benchmark.read_log(spread) == (1.92, 9.5, 1)


def test_log_without_a_routing_is_no_layout():
    truncated = "\n".join(LOG.splitlines()[:3])

    assert benchmark.read_log(truncated) is None
    assert benchmark.read_log("") is None


def test_log_gives_bound_and_placed_width():
    text = "place: width bound 1.44 um, 3 sites\n" + LOG + "place: spread to 1.92 um\n"

    assert benchmark.read_widths(text) == (1.44, 1.44)
    assert benchmark.read_widths(LOG) == (None, 1.44)
    assert benchmark.read_widths("place: width bound x um\n") == (None, None)


def test_every_fixture_is_built():
    folder, names = benchmark.FIXTURES
    assert sorted(names) == sorted(p.stem for p in (ROOT / folder).glob("*.spice"))


def test_kit_cell_is_built_in_place(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "generator.csv"

    assert benchmark.main(["--sets", "kit", "--runs", str(tmp_path / "runs"), "--out", str(report),
                           "sg13g2_nand2_1"]) == 0

    lines = report.read_text().splitlines()
    [row] = csv.DictReader(lines[1:])
    assert (row["cell"], row["set"], row["devices"], row["result"]) == ("sg13g2_nand2_1", "kit", "4", "layout")
    assert row["kit_um"] == "1.92"
    assert row["ratio"] == f"{float(row['width_um']) / 1.92:.2f}"
    assert (tmp_path / "runs" / "sg13g2_nand2_1" / "lef" / "sg13g2_nand2_1.lef").exists()
    assert not list((ROOT / "cells").glob("sg13g2_*"))


def test_unknown_kit_cell_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    spice, lef = benchmark.kit_files()

    assert benchmark.main(["--sets", "kit", "--out", str(tmp_path / "generator.csv"), "nocell"]) == 1
    assert "nocell" in capsys.readouterr().err

    with pytest.raises(benchmark.BenchmarkError, match="no subcircuit nocell"):
        benchmark.build_one("nocell", spice, "kit", tmp_path, min(os.sched_getaffinity(0)), "none", lef)
    with pytest.raises(benchmark.BenchmarkError, match="no MACRO nocell"):
        benchmark.kit_width(lef, "nocell")


def test_missing_kit_file_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    spice = tmp_path / "ihp-sg13g2" / benchmark.KIT_SPICE

    with pytest.raises(benchmark.BenchmarkError, match=re.escape(str(spice))):
        benchmark.kit_files(tmp_path)

    spice.parent.mkdir(parents=True)
    spice.write_text(".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")
    with pytest.raises(benchmark.BenchmarkError, match=re.escape(benchmark.KIT_LEF)):
        benchmark.kit_files(tmp_path)


@pytest.mark.parametrize("size", ["", "  SIZE 1.92 3.78 ;\n", "  SIZE wide BY 3.78 ;\n"],
                         ids=["missing", "without BY", "without a number"])
def test_macro_without_a_readable_size_fails(tmp_path, size):
    lef = tmp_path / "cells.lef"
    lef.write_text(NAND2_1.replace("  SIZE 1.92 BY 3.78 ;\n", size))

    with pytest.raises(benchmark.BenchmarkError, match="SIZE"):
        benchmark.kit_width(lef, "sg13g2_nand2_1")


@pytest.mark.parametrize("macros", [NAND2_1 + NAND2_2, NAND2_2 + NAND2_1], ids=["first", "second"])
def test_width_is_that_of_the_named_macro(tmp_path, macros):
    lef = tmp_path / "cells.lef"
    lef.write_text(macros)

    assert benchmark.kit_width(lef, "sg13g2_nand2_1") == 1.92
    assert benchmark.kit_width(lef, "sg13g2_nand2_2") == 2.88
