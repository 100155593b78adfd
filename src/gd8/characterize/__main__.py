"""Extracts, characterises and writes the Liberty of every corner and the Verilog models."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gd8.characterize import budget, cells, liberty, runs, spice, tables, verilog
from gd8.characterize.waveform import MeasureError, Thresholds

LIBERTY_NAMES = {"tt": "gd8_tt_1p20V_25C", "ss": "gd8_ss_1p08V_125C"}
SUPPLIES = ("VDD", "VSS")
HISTORY = ("each run starts from DC and drives one input through both edges with a straight ramp; "
           "an edge is measured over 2 ns plus the lead and twice the ramp; slews are 20 to 80 percent")
TYPICAL = "tt"


class CharacterizeError(Exception):
    pass


def extract(config, names):
    try:
        result = subprocess.run(["signoff", "extract", str(config), *names], capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacterizeError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise CharacterizeError(f"signoff extract failed:\n{result.stdout}{result.stderr}")


def lef_area(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharacterizeError(f"{path}: LEF is missing") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacterizeError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def plan(name, corner, netlist, models, grid, thresholds, work):
    kind = cells.lookup(name)
    if isinstance(kind, cells.Flop):
        raise CharacterizeError(f"{name} is a flip-flop, and this characteriser writes combinational "
                                "and physical cells only")
    ports = runs.read_ports(netlist, name)
    signals = tuple(port for port in ports if port.upper() not in SUPPLIES)
    if set(signals) != set(kind.inputs) | set(kind.outputs):
        raise CharacterizeError(f"{netlist}: ports {signals} are not the cell's {kind.inputs} and "
                                f"{tuple(kind.outputs)}")
    folder = Path(work) / corner.name / name
    tasks = [runs.static_task(name, kind, ports, netlist, corner, models, folder / "static", "static")]
    arcs = kind.arcs()
    for number, arc in enumerate(arcs):
        title = f"delay_{arc.pin}_{arc.output}_{number}".lower()
        tasks.append(runs.delay_task(name, kind, ports, netlist, corner, models, arc, grid, thresholds,
                                     folder / title, title))
    if kind.inputs:
        side_states = {}
        for pin in kind.inputs:
            own = [arc for arc in arcs if arc.pin == pin]
            side_states[pin] = own[0].side if own else {other: 0 for other in kind.inputs if other != pin}
        tasks.append(runs.capacitance_task(name, kind, ports, netlist, corner, models, side_states, thresholds,
                                           folder / "capacitance", "capacitance"))
    return tasks


def execute(task):
    """Runs one task's process and returns its measurements, with the CPU time it took."""
    models = spice.kit_models()
    result = spice.run_ngspice(task.deck, task.folder, task.table, models)
    kind = cells.lookup(task.cell)
    if task.measure == "static":
        return runs.measure_static(task, result.log, kind), result.cpu_seconds

    def data_for(number):
        return spice.read_wrdata(task.folder / f"{task.table}.{number}.txt", task.meta["vectors"])

    if task.measure == "delay":
        return runs.measure_delay(task, data_for), result.cpu_seconds
    if task.measure == "capacitance":
        return runs.measure_capacitance(task, data_for), result.cpu_seconds
    raise CharacterizeError(f"unknown measurement {task.measure}")


def when_of(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def table_of(grid, measured, edge, figure):
    values = [[None] * len(grid.loads) for _ in grid.slews]
    for entry in measured:
        values[entry["i"]][entry["j"]] = entry[edge][figure]
    if any(value is None for row in values for value in row):
        raise CharacterizeError("a table point was not measured")
    return liberty.Table(grid.slews, grid.loads, values)


def assemble(name, area, tasks, results, grid):
    kind = cells.lookup(name)
    cell = liberty.CellResult(name, kind, area)
    delays = {}
    for task, result in zip(tasks, results):
        if task.measure == "static":
            cell.leakage = [(when_of(state), value) for state, value in result]
        elif task.measure == "capacitance":
            cell.capacitance = result
        else:
            delays.setdefault((task.meta["pin"], task.meta["output"]), []).append(result)
    for arc in kind.arcs():
        key = (arc.pin, arc.output)
        if key not in delays:
            continue
        measured = runs.combine_side_states(delays.pop(key))
        cell.arcs.append(liberty.ArcResult(
            arc.pin, arc.output, arc.sense,
            cell_rise=table_of(grid, measured, "rise", "delay"),
            rise_transition=table_of(grid, measured, "rise", "slew"),
            cell_fall=table_of(grid, measured, "fall", "delay"),
            fall_transition=table_of(grid, measured, "fall", "slew"),
            rise_power=table_of(grid, measured, "rise", "energy"),
            fall_power=table_of(grid, measured, "fall", "energy")))
    if kind.inputs:
        cell.max_transition = grid.slews[-1]
    if kind.outputs:
        cell.max_capacitance = grid.loads[-1]
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gd8.characterize", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/gd8.toml")
    parser.add_argument("--limits", default="signoff/gd8.limits.toml")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/characterize")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--no-extract", action="store_true", help="use the netlists already extracted")
    args = parser.parse_args(argv)

    try:
        corners = spice.read_corners(args.limits)
        wanted = args.corners.split(",")
        missing = [name for name in wanted if name not in corners or name not in LIBERTY_NAMES]
        if missing:
            raise CharacterizeError(f"unknown corner {missing[0]}")
        for name in args.cells:
            budget.budget_for(name)
        models = spice.kit_models()
        stale = [Path(args.lib) / f"{LIBERTY_NAMES[name]}.lib" for name in wanted]
        stale += [Path(args.verilog) / f"{name}.v" for name in args.cells]
        for path in stale:
            path.unlink(missing_ok=True)
        if not args.no_extract:
            extract(args.config, args.cells)
        grid = tables.Grid()
        thresholds = Thresholds()

        jobs = []
        for corner_name in wanted:
            for name in args.cells:
                netlist = Path(args.extracted) / f"{name}.spice"
                jobs.append((corner_name, name, plan(name, corners[corner_name], netlist, models, grid,
                                                     thresholds, args.work)))
        everything = [task for _, _, tasks in jobs for task in tasks]
        planned = budget.Ledger()
        for task in everything:
            planned.add(task.cell, task.corner.name, task.runs, 0.0)
        planned.check()

        ledger = budget.Ledger()
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            outcomes = list(pool.map(execute, everything))
        for task, (_, seconds) in zip(everything, outcomes):
            ledger.add(task.cell, task.corner.name, task.runs, seconds)
        for line in ledger.lines():
            print(f"characterise: {line}")
        ledger.check()

        ports = {}
        results = iter(outcome for outcome, _ in outcomes)
        by_corner = {}
        for corner_name, name, tasks in jobs:
            measured = [next(results) for _ in tasks]
            area = lef_area(Path(args.lef) / f"{name}.lef")
            by_corner.setdefault(corner_name, []).append(
                assemble(name, area, tasks, measured, grid))
            ports[name] = tuple(port for port in runs.read_ports(Path(args.extracted) / f"{name}.spice", name)
                                if port.upper() not in SUPPLIES)

        Path(args.lib).mkdir(parents=True, exist_ok=True)
        written = {}
        for corner_name, cell_results in by_corner.items():
            corner = corners[corner_name]
            conditions = liberty.Conditions(LIBERTY_NAMES[corner_name].removeprefix("gd8_"), corner.process,
                                            corner.vdd, corner.temp)
            text = liberty.write(conditions, grid, tables.ConstraintGrid(), cell_results, HISTORY, thresholds)
            path = Path(args.lib) / f"{LIBERTY_NAMES[corner_name]}.lib"
            path.write_text(text)
            written[corner_name] = path
            print(f"characterise: wrote {path}")

        if TYPICAL in written:
            for path in verilog.write_library(written[TYPICAL], args.verilog, ports):
                print(f"characterise: wrote {path}")
    except (CharacterizeError, budget.BudgetError, cells.CellError, runs.RunError, spice.SimulationError,
            tables.TableError, liberty.LibertyError, MeasureError, verilog.VerilogError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
