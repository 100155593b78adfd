import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import hold  # noqa: E402
import master  # noqa: E402
import mismatch  # noqa: E402
from master import BenchError  # noqa: E402

from gd8 import netlist  # noqa: E402


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# tables

def test_table_is_read(tmp_path):
    table = master.read_table(write(tmp_path / "t.txt", [" time v(a)", " 0 1", " 1e-9 2"]))
    assert table == {"time": [0.0, 1e-9], "v(a)": [1.0, 2.0]}


@pytest.mark.parametrize("lines", [
    [" time v(a)", " 0 1", " 1e-9 x"],
    [" time v(a)", " 0 1", " 1e-9"],
    [" time v(a)", " 0 1", " 1e-9 nan"],
    [" time v(a)", " 0 1"],
    [" time v(a)"],
    [" time v(a)", " 1e-9 1", " 0 2"],
    [" 0 1", " 1e-9 2"],
])
def test_garbled_table_fails(tmp_path, lines):
    with pytest.raises(BenchError):
        master.read_table(write(tmp_path / "t.txt", lines))


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        master.read_table(tmp_path / "none.txt")


def test_missing_vector_fails():
    with pytest.raises(BenchError, match="v\\(b\\)"):
        master.column({"time": [0, 1], "v(a)": [0, 1]}, "v(b)", "t.txt")


# waveforms

def test_crossings_in_each_sense():
    time, values = [0, 1, 2, 3], [0, 1, 0, 1]
    assert master.crossings(time, values, 0.5, True) == [0.5, 2.5]
    assert master.crossings(time, values, 0.5, False) == [1.5]


def test_value_outside_the_data_fails():
    with pytest.raises(BenchError):
        master.value_at([0, 1], [0, 1], 2)


def test_charge_of_a_constant_current():
    assert master.charge([0, 1, 2, 3], [2, 2, 2, 2], 1, 3) == pytest.approx(4)


def test_charge_without_samples_fails():
    with pytest.raises(BenchError):
        master.charge([0, 1], [1, 1], 0.2, 0.8)


def test_threshold_interpolates_in_log_current():
    gate = [0.1 * step for step in range(9)]
    current = [1e-9 * 10 ** (value / 0.1) for value in gate]
    assert master.threshold_voltage(gate, current, 1e-7) == pytest.approx(0.2)
    assert master.threshold_voltage(gate, [-value for value in current], 1e-7) == pytest.approx(0.2)


def test_threshold_never_reached_fails():
    with pytest.raises(BenchError):
        master.threshold_voltage([0, 0.4, 0.8], [1e-12, 1e-10, 1e-8], 1e-7)


# CL and C1 by charge

def ramp_into(capacitance, low, high):
    """Samples every 10 ps of a node ramped from high to low and back, and the current into a fixed capacitance."""
    time = [step * 10e-12 for step in range(121)]
    level = [high if step < 20 or step >= 100 else high - (high - low) * min(step - 20, 40) / 40 for step in range(121)]
    current = [0.0] + [capacitance * (level[step] - level[step - 1]) / 10e-12 for step in range(1, 121)]
    return time, level, current


def test_load_by_charge_of_a_fixed_capacitance():
    time, forced, current = ramp_into(3.5e-15, 0.8, 1.2)
    load, step = master.load_by_charge(time, forced, current, 1.2, "a table")
    assert step == pytest.approx(0.4)
    assert load == pytest.approx(3.5e-15, rel=0.02)


def test_load_by_charge_without_a_ramp_fails():
    with pytest.raises(BenchError, match="forced ramp"):
        master.load_by_charge([0, 1e-9, 2e-9], [1.2, 1.2, 1.2], [0, 0, 0], 1.2, "a table")


def test_c1_by_charge_of_a_fixed_capacitance():
    time = [step * 1e-9 for step in range(21)]
    ramp = [0.06 * step for step in range(21)]
    current = [-24e-15 * 0.06 / 1e-9] * 21
    assert master.c1_by_charge(time, ramp, current, 0.5, 0.7, "a table") == pytest.approx(24e-15, rel=0.01)


@pytest.mark.parametrize("floor, top", [(0.7, 0.5), (0.5, 1.5)])
def test_c1_by_charge_outside_the_replica_fails(floor, top):
    time = [step * 1e-9 for step in range(21)]
    with pytest.raises(BenchError, match="C1 replica"):
        master.c1_by_charge(time, [0.06 * step for step in range(21)], [1e-15] * 21, floor, top, "a table")


def test_eq1_of_a_hand_case():
    # 0.40 V of swing from a 0.51 V floor at 1.08 V leaves 0.17 V, so C1 is 0.40 / 0.17 of CL.
    assert master.eq1_c1(0.40, 1.08, 0.51, 3.4e-15) == pytest.approx(8.0e-15)


@pytest.mark.parametrize("floor", [0.68, 0.70])
def test_eq1_without_headroom_fails(floor):
    with pytest.raises(BenchError, match="no C1"):
        master.eq1_c1(0.40, 1.08, floor, 3.4e-15)


# choices

@pytest.mark.parametrize("values", [[0.41, 0.52], [0.52, 0.41]])
def test_least_and_greatest_in_both_orders(values):
    assert master.least(values) == 0.41
    assert master.greatest(values) == 0.52


@pytest.mark.parametrize("choose", [master.least, master.greatest])
def test_choice_of_nothing_fails(choose):
    with pytest.raises(BenchError):
        choose([])


def test_settles_on_the_first_small_move():
    floors = [0.30, 0.45, 0.50, 0.5009, 0.5012]
    assert master.settle_cycle(floors) == 3


def test_a_move_of_exactly_one_millivolt_is_not_settled():
    assert master.settle_cycle([0.5, 0.501, 0.5019]) == 2


def test_settling_on_cycle_64_passes_and_on_65_fails():
    moving = [0.002 * cycle for cycle in range(64)]
    assert master.settle_cycle(moving + [moving[-1]]) == 64
    with pytest.raises(BenchError, match="64"):
        master.settle_cycle(moving + [0.2, 0.2])


def test_lasting_state():
    assert master.lasting_from([False, True, False, True, True], True) == 3
    assert master.lasting_from([True, True, False], True) is None
    assert master.lasting_from([], True) is None


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_combine_takes_the_worst_of_each_figure(order):
    figures = {
        "a": {"swing_V": 0.45, "swing_margin_V": 0.12, "trip_margin_V": 0.30, "capture_errors": 0, "pulse_errors": 2,
              "short_pulse_errors": 5, "clk_to_q_spread_pct": 1.0, "c1_eq1_error_pct": 30},
        "b": {"swing_V": 0.50, "swing_margin_V": 0.10, "trip_margin_V": 0.35, "capture_errors": 3, "pulse_errors": 0,
              "short_pulse_errors": 1, "clk_to_q_spread_pct": 4.0, "c1_eq1_error_pct": 10},
    }
    combined = master.combine({name: figures[name] for name in order})
    assert combined == {"swing_V": 0.45, "swing_margin_V": 0.10, "trip_margin_V": 0.30, "capture_errors": 3,
                        "pulse_errors": 2, "short_pulse_errors": 1, "clk_to_q_spread_pct": 4.0, "c1_eq1_error_pct": 30}


def test_train_cycles_sample_q_before_the_next_edge():
    time = [0, 1, 2, 3, 4, 5, 6]
    clock = [0, 1, 0, 1, 0, 1, 0]
    data = [1, 1, 0, 0, 0, 0, 0]
    output = [0, 0, 1, 1, 0, 0, 0]
    assert master.train_cycles(time, clock, data, output, 1.0) == [(0.5, True, True), (2.5, False, False)]


def test_sides_at_fall_follow_the_stored_bit():
    time = [0, 1, 2, 3]
    node_m, node_m_n = [1.2, 1.0, 0.7, 0.7], [1.2, 1.2, 1.1, 1.1]
    assert master.sides_at_fall(time, [2.0], 0.5, True, node_m, node_m_n) == (0.7, 1.1)
    assert master.sides_at_fall(time, [2.0], 0.5, False, node_m, node_m_n) == (1.1, 0.7)
    with pytest.raises(BenchError):
        master.sides_at_fall(time, [0.2], 0.5, True, node_m, node_m_n)


def test_deck_without_flip_flop_fails(tmp_path):
    write(tmp_path / "master_train.txt", [" time v(clk)", " 0 0", " 1 1"])
    with pytest.raises(BenchError, match="no flip-flop"):
        master.cells_in(tmp_path)


# the deck against the schematic

def test_replicas_are_drawn_as_the_devices_they_stand_for():
    deck = (ROOT / "benches" / "master.sp").read_text()
    devices = netlist.read(ROOT / "cells" / "gd8_dffr_1.spice").devices
    driven = {device.gate: device for device in devices if device.kind == "n" and device.gate in ("M", "M_N")}
    assert set(driven) == {"M", "M_N"}
    sizes = master.replica_sizes(deck, "gd8_dffr_1")
    for side, node in (("m", "M"), ("m_n", "M_N")):
        width, length = sizes[side]
        assert round(width * 1000) == driven[node].width * netlist.UNIT_NM
        assert round(length * 1000) == driven[node].length * netlist.UNIT_NM
    capacitor = next(device for device in devices if device.name == "XC1")
    line = re.search(r"(?m)^xc1_gd8_dffr_1 .*w=([\d.]+)u l=([\d.]+)u", deck)
    assert round(float(line[1]) * 1000) == capacitor.width * netlist.UNIT_NM
    assert round(float(line[2]) * 1000) == capacitor.length * netlist.UNIT_NM


def test_missing_replica_fails():
    with pytest.raises(BenchError, match="M_N"):
        master.replica_sizes("xvtn_m_gd8_dffr_1 d g 0 0 sg13_lv_nmos w=0.3u l=0.3u\n", "gd8_dffr_1")


# hold

def test_excursion_is_the_largest_distance():
    assert hold.excursion([0, 1, 2, 3], [1.2, 1.1, 1.19, 0.9], 0, 2, 1.2) == pytest.approx(0.1)


def test_excursion_without_samples_fails():
    with pytest.raises(BenchError):
        hold.excursion([0, 1], [0, 0], 0.2, 0.8, 0)


def test_release_stretches_end_at_the_next_edge():
    time = [float(step) for step in range(13)]
    clock = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    reset_b = [1, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0, 1, 1]
    assert hold.release_stretches(time, clock, reset_b, 1.0) == [(3.5, 4.5)]


def test_edges_to_store_after_each_release():
    time = [float(step) for step in range(13)]
    clock = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    reset_b = [1, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0, 1, 1]
    output = [0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0]
    assert hold.edges_to_store(time, clock, reset_b, output, 1.0) == [2]
    assert hold.edges_to_store(time, clock, reset_b, [0] * 13, 1.0) == [None]


def test_reset_never_released_fails():
    with pytest.raises(BenchError):
        hold.release_stretches([0, 1, 2], [0, 1, 0], [1, 1, 1], 1.0)


def test_reset_without_clock_fails():
    with pytest.raises(BenchError):
        hold.release_stretches([0, 1, 2], [0, 0, 0], [0, 1, 1], 1.0)


RECOVERY_TIME = [step * 1e-9 for step in range(12)]
RECOVERY_CLOCK = [0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
RECOVERY_RESET_B = [0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]


def reset_table(path, copies, name="hold"):
    """A reset table in ns: RESET_B released at 0.5 ns, rising edges at 1.5, 3.5, 5.5 and 7.5 ns."""
    names = " ".join(f"v(reset_15) v(q_r15_{cell})" for cell in copies)
    rows = []
    for step in range(10):
        values = " ".join(f"{RECOVERY_RESET_B[step]} {copies[cell][step]}" for cell in copies)
        rows.append(f" {RECOVERY_TIME[step]:.3e} 3e-10 {RECOVERY_CLOCK[step]} {values}")
    return write(path, [f" time v(recovery) v(clk) {names}", *rows])


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_hold_takes_the_worst_copy_in_both_orders(tmp_path, first, second):
    write(tmp_path / "hold_d.txt", [
        " time v(clk) v(clk_train) v(q_d1_hold_ff_a) v(q_d0_end_ff_b)",
        " 0 0 0 1 0",
        " 1 1 1 1 0",
        f" 2 0 0 {1 - first} {second}",
        " 3 0 0 1 0",
    ])
    reset_table(tmp_path / "hold_reset.txt", {"ff_a": [0, 0, 0, 1, 1, 1, 1, 1, 1, 1], "ff_b": [0, 0, 0, 0, 0, 1, 1, 1, 1, 1]})
    found, edges, recoveries = hold.measure(tmp_path, 1.0)
    assert found["ff_a"] == pytest.approx(first)
    assert found["ff_b"] == pytest.approx(second)
    assert max(found.values()) == pytest.approx(max(first, second))
    assert not math.isnan(found["ff_a"])
    assert edges == {"ff_a": [1], "ff_b": [2]}
    assert recoveries == {"ff_a": [0, 1], "ff_b": [1, 1]}


def test_flip_flop_without_reset_copies_fails(tmp_path):
    write(tmp_path / "hold_d.txt", [" time v(clk) v(clk_train) v(q_d1_hold_ff_a) v(q_d1_hold_ff_b)", " 0 0 0 1 1", " 1 1 1 1 1"])
    reset_table(tmp_path / "hold_reset.txt", {"ff_a": [0, 0, 1, 1, 1, 1, 1, 1, 1, 1]})
    with pytest.raises(BenchError, match="no reset copies"):
        hold.measure(tmp_path, 1.0)


# recovery


def test_recovery_judges_the_first_edge_past_the_recovery_time():
    # edges at 1.5, 3.5, 5.5 and 7.5 ns after a release at 0.5 ns
    stored = [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    assert hold.recovery_misses(RECOVERY_TIME, RECOVERY_CLOCK, RECOVERY_RESET_B, stored, 1.0, 0.3e-9) == (0, 1)


@pytest.mark.parametrize("output, misses", [
    ([0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1], 0),
    ([0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1], 1),
])
def test_recovery_skips_an_edge_inside_the_recovery_time(output, misses):
    # With a recovery time of 1.5 ns the edge at 1.5 ns is too early and the one at 3.5 ns is judged.
    assert hold.recovery_misses(RECOVERY_TIME, RECOVERY_CLOCK, RECOVERY_RESET_B, output, 1.0, 1.5e-9) == (misses, 1)


@pytest.mark.parametrize("output, misses", [
    ([0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1], 0),
    ([0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1], 1),
])
def test_recovery_with_capturing_and_missing_edges_in_both_orders(output, misses):
    assert hold.recovery_misses(RECOVERY_TIME, RECOVERY_CLOCK, RECOVERY_RESET_B, output, 1.0, 0.3e-9)[0] == misses


def test_recovery_without_two_edges_after_a_release_fails():
    with pytest.raises(BenchError, match="two edges"):
        hold.recovery_misses(RECOVERY_TIME[:5], RECOVERY_CLOCK[:5], RECOVERY_RESET_B[:5], [0] * 5, 1.0, 1.5e-9)


def test_recovery_time_out_of_range_fails(tmp_path):
    write(tmp_path / "hold_d.txt", [" time v(clk) v(clk_train) v(q_d1_hold_ff_a)", " 0 0 0 1", " 1 1 1 1"])
    table = reset_table(tmp_path / "hold_reset.txt", {"ff_a": [0, 0, 1, 1, 1, 1, 1, 1, 1, 1]})
    table.write_text(table.read_text().replace(" 3e-10 ", " 0 "))
    with pytest.raises(BenchError, match="recovery time"):
        hold.measure(tmp_path, 1.0)


# mismatch

def capture_table(path, stored):
    """Edges at 1, 3, 5, 7 and 9 ns with D 1 1 0 0 1 at the edges; Q as given, sampled just before each next edge."""
    rows = []
    for step in range(22):
        moment = step * 0.5e-9
        clock = 1 if step % 4 in (2, 3) else 0
        bit = (1, 1, 0, 0, 1, 1)[min(step // 4, 5)]
        rows.append(f" {moment:.3e} {clock} {bit} {stored[min(step // 4, len(stored) - 1)]}")
    return write(path, [" time v(clk) v(d_capture) v(q_capture_ff)", *rows])


def release_table(path, output):
    return reset_table(path, {"ff": output})


@pytest.mark.parametrize("stored, errors", [([0, 1, 1, 0, 0, 1], 0), ([0, 1, 1, 1, 0, 1], 1)])
def test_mismatch_sample_counts_capture_misses(tmp_path, stored, errors):
    capture_table(tmp_path / "mismatch_capture.txt", stored)
    release_table(tmp_path / "mismatch_reset.txt", [0, 0, 1, 1, 1, 1, 1, 1, 1, 1])
    found = mismatch.measure(tmp_path, 1.0)
    assert found["ff"][0] == errors
    assert found["ff"][2:] == (0, 0)


@pytest.mark.parametrize("output, counts", [
    ([0, 0.3, 1, 1, 1, 1, 1, 1, 1, 1], (1, 0)),
    ([0, 0, 0, 0, 1, 1, 1, 1, 1, 1], (0, 1)),
])
def test_mismatch_sample_counts_release_faults(tmp_path, output, counts):
    release_table(tmp_path / "mismatch_reset.txt", output)
    assert mismatch.release_errors(mismatch.read_table(tmp_path / "mismatch_reset.txt"), "ff", 1.0) == counts


def test_mismatch_sample_without_release_copy_fails(tmp_path):
    capture_table(tmp_path / "mismatch_capture.txt", [0, 1, 1, 0, 0, 1])
    write(tmp_path / "mismatch_reset.txt", [" time v(recovery) v(clk)", " 0 3e-10 0", " 1e-9 3e-10 1"])
    with pytest.raises(BenchError, match="no release copy"):
        mismatch.measure(tmp_path, 1.0)


def test_mismatch_sample_with_truncated_table_fails(tmp_path):
    table = capture_table(tmp_path / "mismatch_capture.txt", [0, 1, 1, 0, 0, 1])
    table.write_text("\n".join(table.read_text().splitlines()[:-1] + [" 1.1e-8 0 1"]) + "\n")
    release_table(tmp_path / "mismatch_reset.txt", [0, 0, 1, 1, 1, 1, 1, 1, 1, 1])
    with pytest.raises(BenchError):
        mismatch.measure(tmp_path, 1.0)


def test_combine_leaves_out_a_figure_that_no_flip_flop_has():
    combined = master.combine({"a": {"swing_V": 0.45}, "b": {"swing_V": 0.5, "pulse_errors": 1}})
    assert combined == {"swing_V": 0.45, "pulse_errors": 1}


def test_post_without_a_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(BenchError):
        master.run_folder()
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    with pytest.raises(BenchError):
        master.run_folder()
