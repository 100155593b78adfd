import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "studies"))

import eq1  # noqa: E402
from master import BenchError, read_table  # noqa: E402

VDD, SWING, FLOOR, LOAD = 1.0, 0.5, 0.25, 4e-15
COMPUTED = 8e-15
START = eq1.Capacitor(1.54, 1.5, 2)


def measuring(ratios):
    """A measuring function whose drawn C1 is the next of ratios times the computed C1."""
    ratios = iter(ratios)
    calls = []

    def measure(capacitor):
        calls.append(capacitor)
        return next(ratios) * COMPUTED, LOAD, FLOOR

    return measure, calls


# Eq. (1)

def test_eq1_and_its_swing_agree():
    assert eq1.eq1_c1(SWING, VDD, FLOOR, LOAD) == pytest.approx(COMPUTED)
    assert eq1.predicted_swing(COMPUTED, VDD, FLOOR, LOAD) == pytest.approx(SWING)


@pytest.mark.parametrize("floor", [0.5, 0.625])
def test_no_room_fails(floor):
    with pytest.raises(BenchError, match="no C1"):
        eq1.eq1_c1(SWING, VDD, floor, LOAD)


@pytest.mark.parametrize("floor", [0.5, 0.625])
def test_iteration_without_room_fails(floor):
    with pytest.raises(BenchError, match="no C1"):
        eq1.iterate(lambda capacitor: (COMPUTED, LOAD, floor), START, VDD, SWING)


# iteration

@pytest.mark.parametrize("ratio", [1.19, 0.81])
def test_stops_just_inside_the_tolerance(ratio):
    measure, calls = measuring([ratio])
    history = eq1.iterate(measure, START, VDD, SWING)
    assert [entry.number for entry in history] == [1]
    assert calls == [START]


@pytest.mark.parametrize("ratio", [1.21, 0.79])
def test_goes_on_just_outside_the_tolerance(ratio):
    measure, calls = measuring([ratio, 1.0])
    history = eq1.iterate(measure, START, VDD, SWING)
    assert len(history) == 2
    assert calls[1] == eq1.Capacitor(1.54, round(1.5 / ratio, 2), 2)


def test_fails_when_not_converged_in_the_allowed_rounds():
    measure, calls = measuring([1.5] * 20)
    with pytest.raises(BenchError, match="8 rounds"):
        eq1.iterate(measure, START, VDD, SWING, redraw=lambda capacitor, drawn, computed: capacitor)
    assert len(calls) == eq1.ROUNDS == 8


def test_too_short_a_capacitor_fails():
    with pytest.raises(BenchError, match="below"):
        eq1.lengthen(eq1.Capacitor(1.54, 0.2, 2), 10e-15, 5e-15)


# schematic

def test_only_the_capacitor_is_redrawn():
    text = "\n".join(["XP5 C CLK VSS VDD sg13_lv_pmos w=2.38u l=0.3u ng=2", "XC1 C VDD C VSS sg13_lv_nmos w=1.54u l=1.5u ng=2",
                      "XN3 TAIL CLK C VSS sg13_lv_nmos w=0.5u l=0.3u ng=1"]) + "\n"
    assert eq1.drawn_capacitor(text) == START
    changed = eq1.redrawn(text, eq1.Capacitor(1.54, 0.38, 2))
    assert changed.splitlines()[1] == "XC1 C VDD C VSS sg13_lv_nmos w=1.54u l=0.38u ng=2"
    assert changed.splitlines()[::2] == text.splitlines()[::2]


@pytest.mark.parametrize("read", [eq1.drawn_capacitor, lambda text: eq1.redrawn(text, START)])
def test_schematic_without_the_capacitor_fails(read):
    with pytest.raises(BenchError, match="XC1"):
        read("XC1 C VDD C VSS sg13_lv_pmos w=1u l=1u ng=1\n")


# tables

@pytest.mark.parametrize("tail", [" 2e-9 0.5 x", " 2e-9 0.5", " 2e-9 0.5 1.2 0"])
def test_garbled_or_truncated_table_fails(tmp_path, tail):
    path = tmp_path / "out.txt"
    path.write_text("\n".join([" time v(clk) v(d)", " 0 0 0", " 1e-9 1.2 0", tail]) + "\n")
    with pytest.raises(BenchError):
        eq1.figures(read_table(path), eq1.CORNERS["tt"])


def test_table_cut_short_fails(tmp_path):
    path = tmp_path / "out.txt"
    names = " ".join(("time",) + eq1.VECTORS)
    rows = [" ".join([f"{step * 1e-10:g}"] + ["0"] * len(eq1.VECTORS)) for step in range(5)]
    path.write_text("\n".join([names] + rows) + "\n")
    with pytest.raises(BenchError):
        eq1.figures(read_table(path), eq1.CORNERS["tt"])
