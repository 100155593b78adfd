"""Characteriser: measurements, parsing, indices, searches, budgets and Liberty text."""

import math

import pytest
from liberty.parser import parse_liberty

from gd8.characterize import budget, cells, liberty, runs, search, spice, tables, waveform
from gd8.characterize.__main__ import table_of, when_of

VDD = 1.2
THRESHOLDS = waveform.Thresholds()


def ramp(start, duration, rising, stop=4e-9, samples=401):
    times = [stop * k / (samples - 1) for k in range(samples)]
    values = []
    for t in times:
        share = min(max((t - start) / duration, 0.0), 1.0)
        values.append(VDD * (share if rising else 1 - share))
    return times, values


# Waveform measurements

def test_delay_and_slew_of_straight_ramps():
    times, source = ramp(1e-9, 100e-12, True)
    _, output = ramp(1.2e-9, 200e-12, False)
    delay, slew = waveform.delay_and_slew(times, source, output, VDD, True, False, 0, 4e-9, THRESHOLDS)
    assert delay == pytest.approx(250e-12, abs=1e-13)
    assert slew == pytest.approx(120e-12, abs=1e-13)


def test_output_that_never_switches_fails():
    times, source = ramp(1e-9, 100e-12, True)
    output = [VDD] * len(times)
    with pytest.raises(waveform.MeasureError):
        waveform.delay_and_slew(times, source, output, VDD, True, False, 0, 4e-9, THRESHOLDS)


def test_output_switching_the_wrong_way_fails():
    times, source = ramp(1e-9, 100e-12, True)
    _, output = ramp(1.2e-9, 200e-12, True)
    with pytest.raises(waveform.MeasureError):
        waveform.delay_and_slew(times, source, output, VDD, True, False, 0, 4e-9, THRESHOLDS)


def test_integral_of_a_constant_and_windows_outside_the_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    assert waveform.integral(times, [2.0] * 4, 0.5, 2.5) == pytest.approx(4.0)
    with pytest.raises(waveform.MeasureError):
        waveform.integral(times, [2.0] * 4, 0.5, 3.0001)
    with pytest.raises(waveform.MeasureError):
        waveform.integral(times, [2.0] * 4, 2.0, 1.0)


def test_thresholds_out_of_order_are_refused():
    with pytest.raises(waveform.MeasureError):
        waveform.Thresholds(delay=0.5, slew_lower=0.6, slew_upper=0.8)


def test_straight_ramp_spans_the_slew_over_the_threshold_share():
    assert waveform.ramp_time(0.06, THRESHOLDS) == pytest.approx(0.1)
    with pytest.raises(waveform.MeasureError):
        waveform.ramp_time(0.0, THRESHOLDS)


# ngspice output

def write_rows(path, heading, rows):
    path.write_text(heading + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_wrdata_is_read_by_its_heading(tmp_path):
    path = tmp_path / "run.0.txt"
    write_rows(path, "time v(a) i(vvdd)", [["0", "0", "-1e-9"], ["1e-9", "0.6", "-2e-9"], ["2e-9", "1.2", "-1e-9"]])
    data = spice.read_wrdata(path, ["v(a)", "i(vvdd)"])
    assert data["v(a)"] == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("heading,rows", [
    ("time v(a) i(vvdd)", [["0", "0", "1"], ["1e-9", "0.6"], ["2e-9", "1.2", "1"]]),
    ("time v(a) i(vvdd)", [["0", "0", "1"], ["1e-9", "0.6x", "1"], ["2e-9", "1.2", "1"]]),
    ("time v(a) i(vvdd)", [["0", "0", "1"], ["1e-9", "nan", "1"], ["2e-9", "1.2", "1"]]),
    ("time v(a) i(vvdd)", [["0", "0", "1"], ["2e-9", "0.6", "1"], ["1e-9", "1.2", "1"]]),
    ("time v(y) i(vvdd)", [["0", "0", "1"], ["1e-9", "0.6", "1"], ["2e-9", "1.2", "1"]]),
    ("time v(a) i(vvdd)", [["0", "0", "1"]]),
])
def test_truncated_or_garbled_wrdata_fails(tmp_path, heading, rows):
    path = tmp_path / "run.0.txt"
    write_rows(path, heading, rows)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)", "i(vvdd)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", ["v(a)"])


@pytest.mark.parametrize("log", [
    "power0 = 3.7e-11\n",
    "power0 = 3.7e-11\npower1 = 7.8e-11\npower1 = 7.8e-11\n",
    "power0 = 3.7e-11\npower1 = 7.8e-1x\n",
    "power0 = 3.7e-11\npower1 = inf\n",
])
def test_printed_values_missing_repeated_or_garbled_fail(log):
    with pytest.raises(spice.SimulationError):
        spice.read_printed(log, ["power0", "power1"])


def test_ngspice_error_fails_the_run(tmp_path):
    models = spice.kit_models()
    deck = "* broken\nx1 a b nokit_cell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run_ngspice(deck, tmp_path, "broken", models)


def test_data_of_an_earlier_run_is_cleared(tmp_path):
    models = spice.kit_models()
    stale = tmp_path / "probe.0.txt"
    stale.write_text("time v(a)\n0 0\n1e-9 1.2\n")
    deck = "* probe\nva a 0 1\nra a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    spice.run_ngspice(deck, tmp_path, "probe", models)
    assert not stale.exists()


def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.kit_models(str(tmp_path))


def test_corners_come_from_the_specification(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    assert spice.read_corners(path)["tt"].vdd == 1.2
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(spice.SimulationError):
        spice.read_corners(path)
    with pytest.raises(spice.SimulationError):
        spice.read_corners(tmp_path / "none.toml")


# Table indices

def test_index_not_increasing_is_refused():
    with pytest.raises(tables.TableError):
        tables.Grid(slews=(0.01, 0.05, 0.05, 0.6, 1.5))
    with pytest.raises(tables.TableError):
        tables.Grid(loads=(0.003, 0.0005, 0.01, 0.03, 0.08))


def test_slew_and_load_just_past_the_range_are_refused():
    low_slew, high_slew = tables.SLEW_RANGE_NS
    low_load, high_load = tables.LOAD_RANGE_PF
    tables.Grid(slews=(low_slew, high_slew), loads=(low_load, high_load))
    with pytest.raises(tables.TableError):
        tables.Grid(slews=(0.01, high_slew * 1.001))
    with pytest.raises(tables.TableError):
        tables.Grid(slews=(low_slew * 0.999, 0.01))
    with pytest.raises(tables.TableError):
        tables.Grid(loads=(0.001, high_load * 1.001))
    with pytest.raises(tables.TableError):
        tables.ConstraintGrid(constrained=(0.05, high_slew * 1.001))


def test_slowest_side_state_in_both_orders():
    fast, slow = {"delay": 0.010, "slew": 1}, {"delay": 0.020, "slew": 2}
    assert tables.slowest([fast, slow]) is slow
    assert tables.slowest([slow, fast]) is slow
    with pytest.raises(tables.TableError):
        tables.slowest([])


def test_combined_side_states_take_the_slower_edge_of_each():
    first = [{"i": 0, "j": 0, "rise": {"delay": 1.0}, "fall": {"delay": 4.0}}]
    second = [{"i": 0, "j": 0, "rise": {"delay": 2.0}, "fall": {"delay": 3.0}}]
    for order in ([first, second], [second, first]):
        combined = runs.combine_side_states(order)[0]
        assert combined["rise"]["delay"] == 2.0
        assert combined["fall"]["delay"] == 4.0


def test_table_with_a_point_missing_is_refused():
    grid = tables.Grid(slews=(0.01, 0.05), loads=(0.001, 0.01))
    entry = {"delay": 1.0}
    measured = [{"i": 0, "j": 0, "rise": entry}, {"i": 0, "j": 1, "rise": entry}, {"i": 1, "j": 0, "rise": entry}]
    with pytest.raises(Exception):
        table_of(grid, measured, "rise", "delay")


# Bisection

@pytest.mark.parametrize("threshold", [0.100, 0.0905, 0.1095, 0.150])
def test_bisection_brackets_and_halves(threshold):
    bisection = search.Bisection(centre=0.100)
    value = search.run(bisection, lambda at: at >= threshold)
    assert bisection.trials <= search.MAX_STEPS
    assert threshold <= value <= threshold + bisection.resolution


def test_bisection_from_the_neighbour_resolves_to_a_picosecond():
    bisection = search.Bisection(centre=0.100)
    search.run(bisection, lambda at: at >= 0.1037)
    assert bisection.resolution <= 0.001 + 1e-12


@pytest.mark.parametrize("threshold", [0.060, 0.300, 2.0])
def test_bisection_far_from_its_start_is_undecided(threshold):
    bisection = search.Bisection(centre=0.100)
    with pytest.raises(search.SearchError):
        search.run(bisection, lambda at: at >= threshold)


def test_bisection_refuses_more_trials_than_the_limit():
    with pytest.raises(search.SearchError):
        search.Bisection(centre=0.1, steps=search.MAX_STEPS + 1)


# Run budget

def test_run_count_just_past_the_budget_fails():
    ledger = budget.Ledger()
    ledger.add("gd8_inv_1", "tt", 28, 1.0)
    ledger.check({"gd8_inv_1": 28})
    ledger.add("gd8_inv_1", "tt", 1, 0.1)
    with pytest.raises(budget.BudgetError):
        ledger.check({"gd8_inv_1": 28})


def test_cell_without_a_budget_fails():
    with pytest.raises(budget.BudgetError):
        budget.budget_for("gd8_nokit_1")


def test_every_characterised_cell_fits_its_budget():
    grid = tables.Grid()
    for name, kind in cells.LIBRARY.items():
        if isinstance(kind, cells.Flop):
            continue
        planned = 1 + len(kind.arcs()) * len(grid.points()) + (1 if kind.inputs else 0)
        assert planned <= budget.budget_for(name)


# Functions and arcs

def test_inverter_has_one_negative_arc():
    arcs = cells.lookup("gd8_inv_1").arcs()
    assert [(arc.pin, arc.output, arc.sense) for arc in arcs] == [("A", "Y", "negative_unate")]


def test_nand_arcs_hold_the_other_input_high():
    nand = cells.Combinational(("A", "B"), {"Y": "!(A&B)"})
    arcs = nand.arcs()
    assert {(arc.pin, tuple(arc.side.items())) for arc in arcs} == {("A", (("B", 1),)), ("B", (("A", 1),))}


def test_xor_is_refused_as_not_unate():
    with pytest.raises(cells.CellError):
        cells.Combinational(("A", "B"), {"Y": "A^B"}).arcs()


@pytest.mark.parametrize("text", ["A @ B", "(A&B", "A&", "A B"])
def test_garbled_functions_are_refused(text):
    with pytest.raises(cells.CellError):
        cells.parse_function(text)


def test_function_reading_an_unknown_pin_is_refused():
    with pytest.raises(cells.CellError):
        cells.Combinational(("A",), {"Y": "!B"})


def test_when_conditions():
    assert when_of({"A": 1, "B": 0}) == "A&!B"
    assert when_of({}) == ""


# Measurements from runs

def inverter_task(load_pf=0.001):
    edges = runs.two_edges(0.05, True, THRESHOLDS)
    point = {"i": 0, "j": 0, "slew": 0.05, "load": load_pf, "edges": [(e.start, e.end, e.rising) for e in edges]}
    corner = spice.Corner("tt", "tt", VDD, 25)
    return runs.Task("gd8_inv_1", corner, "delay", None, "", "delay", 1,
                     {"points": [point], "vectors": [], "pin": "A", "output": "Y",
                      "output_rises_first": False, "thresholds": THRESHOLDS}), edges


def inverter_data(edges, output_moves=True, supply_current=-1e-6):
    stop = edges[1].end + 1e-11
    count = 2001
    times = [stop * k / (count - 1) for k in range(count)]
    source, output = [], []
    for t in times:
        first = min(max((t - edges[0].ramp_start) / edges[0].ramp, 0), 1)
        second = min(max((t - edges[1].ramp_start) / edges[1].ramp, 0), 1)
        level = first - second
        source.append(VDD * level)
        shifted_first = min(max((t - edges[0].ramp_start - 20e-12) / edges[0].ramp, 0), 1)
        shifted_second = min(max((t - edges[1].ramp_start - 30e-12) / edges[1].ramp, 0), 1)
        output.append(VDD * (1 - (shifted_first - shifted_second)) if output_moves else VDD)
    return {"time": times, "v(a)": source, "v(y)": output, "i(vvdd)": [supply_current] * count}


def test_delay_run_measures_both_edges():
    task, edges = inverter_task()
    result = runs.measure_delay(task, lambda number: inverter_data(edges))[0]
    assert result["fall"]["delay"] == pytest.approx(0.020, abs=2e-4)
    assert result["rise"]["delay"] == pytest.approx(0.030, abs=2e-4)
    assert result["rise"]["slew"] == pytest.approx(0.05, abs=2e-4)
    assert result["rise"]["energy"] == pytest.approx(-0.001 * VDD * VDD, rel=1e-3)
    assert result["fall"]["energy"] == pytest.approx(0.0, abs=1e-9)


def test_delay_run_whose_output_stays_fails():
    task, edges = inverter_task()
    with pytest.raises(waveform.MeasureError):
        runs.measure_delay(task, lambda number: inverter_data(edges, output_moves=False))


def static_task():
    corner = spice.Corner("tt", "tt", VDD, 25)
    return runs.Task("gd8_inv_1", corner, "static", None, "", "static", 1,
                     {"states": [{"A": 0}, {"A": 1}], "printed": ["power0", "level0_y", "power1", "level1_y"]})


def test_static_run_gives_leakage_per_state():
    log = "power0 = 3.7e-11\nlevel0_y = 1.2\npower1 = 7.9e-11\nlevel1_y = 1e-7\n"
    leakage = runs.measure_static(static_task(), log, cells.lookup("gd8_inv_1"))
    assert [value for _, value in leakage] == pytest.approx([37.0, 79.0])


@pytest.mark.parametrize("log", [
    "power0 = 3.7e-11\nlevel0_y = 1.2\nlevel1_y = 1e-7\n",
    "power0 = 3.7e-11\nlevel0_y = 0.9\npower1 = 7.9e-11\nlevel1_y = 1e-7\n",
    "power0 = -3.7e-11\nlevel0_y = 1.2\npower1 = 7.9e-11\nlevel1_y = 1e-7\n",
])
def test_static_run_missing_wrong_or_negative_fails(log):
    with pytest.raises((spice.SimulationError, runs.RunError)):
        runs.measure_static(static_task(), log, cells.lookup("gd8_inv_1"))


def test_ports_come_from_the_extracted_subcircuit(tmp_path):
    path = tmp_path / "gd8_inv_1.spice"
    path.write_text("* extracted\n.subckt gd8_inv_1 A Y VDD VSS\n.ends gd8_inv_1\n")
    assert runs.read_ports(path, "gd8_inv_1") == ("A", "Y", "VDD", "VSS")
    with pytest.raises(runs.RunError):
        runs.read_ports(path, "gd8_inv_2")
    with pytest.raises(runs.RunError):
        runs.read_ports(tmp_path / "none.spice", "gd8_inv_1")


# Liberty text

def inverter_result():
    grid = tables.Grid()
    rows = [[0.01 * (i + 1) + 0.1 * j for j in range(5)] for i in range(5)]
    table = liberty.Table(grid.slews, grid.loads, rows)
    cell = liberty.CellResult("gd8_inv_1", cells.lookup("gd8_inv_1"), 4.8384,
                              leakage=[("!A", 37.0), ("A", 79.0)], capacitance={"A": (0.0031, 0.0032)},
                              max_transition=1.5, max_capacitance=0.08)
    cell.arcs.append(liberty.ArcResult("A", "Y", "negative_unate", cell_rise=table, rise_transition=table,
                                       cell_fall=table, fall_transition=table, rise_power=table, fall_power=table))
    return grid, cell


def test_liberty_reads_back():
    grid, cell = inverter_result()
    fill = liberty.CellResult("gd8_fill_1", cells.lookup("gd8_fill_1"), 1.6128, leakage=[("", 0.0)])
    text = liberty.write(liberty.Conditions("tt_1p20V_25C", "tt", 1.2, 25), grid, tables.ConstraintGrid(),
                         [cell, fill], "a DC start")
    library = parse_liberty(text)
    inverter = library.get_group("cell", "gd8_inv_1")
    assert float(inverter["cell_leakage_power"]) == pytest.approx(58.0)
    pin = inverter.get_group("pin", "Y")
    timing = pin.get_group("timing")
    values = timing.get_group("cell_rise").get_array("values")
    assert values[4][4] == pytest.approx(0.05 + 0.4)
    assert library.get_group("cell", "gd8_fill_1")["is_filler_cell"] == "true"


def test_table_not_matching_its_index_is_refused():
    grid = tables.Grid()
    with pytest.raises(liberty.LibertyError):
        liberty.Table(grid.slews, grid.loads, [[0.1] * 5] * 4)


def test_a_value_that_is_not_a_number_is_never_written():
    with pytest.raises(liberty.LibertyError):
        liberty.number(math.nan)


def test_input_without_a_measured_capacitance_is_refused():
    grid, cell = inverter_result()
    cell.capacitance = {}
    with pytest.raises(liberty.LibertyError):
        liberty.write(liberty.Conditions("tt_1p20V_25C", "tt", 1.2, 25), grid, tables.ConstraintGrid(),
                      [cell], "a DC start")
