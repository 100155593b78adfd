"""Decks for the tables of one cell at one corner, and the measurements taken from them.

Every table is one ngspice process that steps through its points with `alter`. Each
transient run starts from DC, as signoff's re-simulation does, and drives one input with a
straight ramp through both of its edges, so that every output edge of the arc comes out of
the same run. An edge's window is signoff's own vector length after a DC start.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from gd8.characterize import spice, waveform
from gd8.characterize.tables import slowest

LEAD_NS = 0.04
SETTLE_NS = 2.0
CAPACITANCE_SLEW_NS = 0.05
CAPACITANCE_LOAD_PF = 0.0005
TAIL_NS = 0.01
NS = 1e-9
PF = 1e-12


class RunError(Exception):
    pass


def read_ports(netlist_path, cell):
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: extracted netlist is missing") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RunError(f"{path}: no .subckt {cell}")
    return tuple(match.group(1).split())


@dataclass(frozen=True)
class Edge:
    """One input edge at the start of its window: a straight ramp, then time to settle."""
    start: float
    slew_ns: float
    rising: bool
    thresholds: waveform.Thresholds

    @property
    def ramp(self):
        return waveform.ramp_time(self.slew_ns, self.thresholds) * NS

    @property
    def ramp_start(self):
        return self.start + LEAD_NS * NS + 0.5 * self.ramp

    @property
    def end(self):
        return self.start + (SETTLE_NS + LEAD_NS) * NS + 2 * self.ramp


def two_edges(slew_ns, first_rising, thresholds):
    first = Edge(0.0, slew_ns, first_rising, thresholds)
    return first, Edge(first.end, slew_ns, not first_rising, thresholds)


def pwl(edges, vdd, start_level):
    points = [(0.0, start_level * vdd)]
    level = start_level
    for edge in edges:
        if edge.rising == bool(level):
            raise RunError("an edge must leave the level that the input holds")
        points.append((edge.ramp_start, level * vdd))
        level = 1 - level
        points.append((edge.ramp_start + edge.ramp, level * vdd))
    points.append((1000.0, level * vdd))
    return points


def pwl_text(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


@dataclass
class Run:
    sources: dict
    loads: dict
    stop: float
    step: float


@dataclass
class Task:
    """One ngspice process: a deck, its folder, and what to measure from each run."""
    cell: str
    corner: spice.Corner
    table: str
    folder: Path
    deck: str
    measure: str
    runs: int
    meta: dict = field(default_factory=dict)


def bench_lines(cell, ports, netlist, corner, inputs, outputs):
    lines = [f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs]
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 1f" for pin in outputs]
    return lines


def transient_deck(title, cell, ports, netlist, corner, models, inputs, outputs, runs):
    vectors = [f"v({pin.lower()})" for pin in (*inputs, *outputs)]
    vectors += [f"i(v{pin.lower()})" for pin in inputs] + ["i(vvdd)"]
    lines = [spice.header(title, corner, models).rstrip("\n")]
    lines += bench_lines(cell, ports, netlist, corner, inputs, outputs)
    lines += [f".option {spice.TRAN_OPTIONS} abstol={1e-9 * corner.vdd:.6g}", ".control",
              "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for number, run in enumerate(runs):
        for pin in inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl_text(run.sources[pin])} ]")
        for pin in outputs:
            lines.append(f"alter cload_{pin.lower()} = {run.loads[pin]:.6g}")
        lines += [f"tran {run.step:.6g} {run.stop:.9g} 0 {10 * run.step:.6g}",
                  f"wrdata {title}.{number}.txt " + " ".join(vectors), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def time_step(slew_ns, thresholds):
    return 1e-11 + waveform.ramp_time(slew_ns, thresholds) * NS / 100


# Delay, slew and energy tables

def delay_task(cell, kind, ports, netlist, corner, models, arc, grid, thresholds, folder, title):
    start_level = 0
    runs, points = [], []
    for i, j, slew, load in grid.points():
        edges = two_edges(slew, True, thresholds)
        sources = {pin: pwl([], corner.vdd, level) for pin, level in arc.side.items()}
        sources[arc.pin] = pwl(edges, corner.vdd, start_level)
        loads = {output: CAPACITANCE_LOAD_PF * PF for output in kind.outputs}
        loads[arc.output] = load * PF
        runs.append(Run(sources, loads, edges[1].end + TAIL_NS * NS, time_step(slew, thresholds)))
        points.append({"i": i, "j": j, "slew": slew, "load": load,
                       "edges": [(e.start, e.end, e.rising) for e in edges]})
    deck, vectors = transient_deck(title, cell, ports, netlist, corner, models, kind.inputs,
                                   tuple(kind.outputs), runs)
    output_rises_first = arc.sense == "positive_unate"
    return Task(cell, corner, title, folder, deck, "delay", len(runs),
                {"points": points, "vectors": vectors, "pin": arc.pin, "output": arc.output,
                 "output_rises_first": output_rises_first, "thresholds": thresholds})


def measure_delay(task, data_for):
    meta = task.meta
    vdd = task.corner.vdd
    thresholds = meta["thresholds"]
    results = []
    for number, point in enumerate(meta["points"]):
        data = data_for(number)
        times = data["time"]
        source = data[f"v({meta['pin'].lower()})"]
        output = data[f"v({meta['output'].lower()})"]
        supply = [-vdd * current for current in data["i(vvdd)"]]
        entry = {"i": point["i"], "j": point["j"]}
        for index, (start, end, input_rising) in enumerate(point["edges"]):
            output_rising = meta["output_rises_first"] if index == 0 else not meta["output_rises_first"]
            delay, slew = waveform.delay_and_slew(times, source, output, vdd, input_rising, output_rising,
                                                  start, end, thresholds)
            energy = waveform.integral(times, supply, start, end)
            energy -= waveform.value_at(times, supply, end) * (end - start)
            if output_rising:
                energy -= point["load"] * PF * vdd * vdd
            edge = "rise" if output_rising else "fall"
            entry[edge] = {"delay": delay / NS, "slew": slew / NS, "energy": energy / PF}
        results.append(entry)
    return results


def combine_side_states(measured):
    """For every point and output edge, the side state with the greatest delay."""
    if not measured:
        raise RunError("no side state was measured")
    combined = []
    for number, first in enumerate(measured[0]):
        entry = {"i": first["i"], "j": first["j"]}
        for edge in ("rise", "fall"):
            entry[edge] = slowest([state[number][edge] for state in measured])
        combined.append(entry)
    return combined


# Pin capacitance

def capacitance_task(cell, kind, ports, netlist, corner, models, side_states, thresholds, folder, title):
    runs, points = [], []
    for pin in kind.inputs:
        edges = two_edges(CAPACITANCE_SLEW_NS, True, thresholds)
        sources = {name: pwl([], corner.vdd, level) for name, level in side_states[pin].items()}
        sources[pin] = pwl(edges, corner.vdd, 0)
        loads = {output: CAPACITANCE_LOAD_PF * PF for output in kind.outputs}
        runs.append(Run(sources, loads, edges[1].end + TAIL_NS * NS, time_step(CAPACITANCE_SLEW_NS, thresholds)))
        points.append({"pin": pin, "edges": [(e.start, e.end, e.rising) for e in edges]})
    deck, vectors = transient_deck(title, cell, ports, netlist, corner, models, kind.inputs,
                                   tuple(kind.outputs), runs)
    return Task(cell, corner, title, folder, deck, "capacitance", len(runs), {"points": points, "vectors": vectors})


def measure_capacitance(task, data_for):
    vdd = task.corner.vdd
    result = {}
    for number, point in enumerate(task.meta["points"]):
        data = data_for(number)
        current = data[f"i(v{point['pin'].lower()})"]
        charges = []
        for start, end, _ in point["edges"]:
            charges.append(-waveform.integral(data["time"], current, start, end))
        rise, fall = charges[0] / vdd / PF, -charges[1] / vdd / PF
        if rise <= 0 or fall <= 0:
            raise RunError(f"{task.cell}: pin {point['pin']} takes no charge ({rise:g}, {fall:g} pF)")
        result[point["pin"]] = (rise, fall)
    return result


# Leakage and the DC truth table

def static_task(cell, kind, ports, netlist, corner, models, folder, title):
    lines = [spice.header(title, corner, models).rstrip("\n"), f".option {spice.OP_OPTIONS}"]
    printed = []
    control = []
    states = kind.states()
    for number, state in enumerate(states):
        lines.append(f".subckt state{number}")
        lines += bench_lines(cell, ports, netlist, corner, (), ())
        lines += [f"v{pin.lower()} {pin.lower()} 0 {level * corner.vdd:g}" for pin, level in state.items()]
        lines += [".ends", f"x{number} state{number}"]
        terms = [f"{corner.vdd:g} * i(v.x{number}.vvdd)"]
        terms += [f"{level * corner.vdd:g} * i(v.x{number}.v{pin.lower()})" for pin, level in state.items()]
        control.append(f"let power{number} = -({' + '.join(terms)})")
        control.append(f"print power{number}")
        printed.append(f"power{number}")
        for output in kind.outputs:
            control.append(f"let level{number}_{output.lower()} = v(x{number}.{output.lower()})")
            control.append(f"print level{number}_{output.lower()}")
            printed.append(f"level{number}_{output.lower()}")
    lines += [".control", "op", *control, "quit", ".endc", ".end"]
    return Task(cell, corner, title, folder, "\n".join(lines) + "\n", "static", 1,
                {"states": states, "printed": printed})


def measure_static(task, log, kind):
    values = spice.read_printed(log, task.meta["printed"])
    vdd = task.corner.vdd
    leakage = []
    for number, state in enumerate(task.meta["states"]):
        for output, expected in kind.output_levels(state).items():
            level = values[f"level{number}_{output.lower()}"]
            if abs(level - expected * vdd) > 0.1 * vdd:
                raise RunError(f"{task.cell} at {task.corner.name}: {output} is {level:.3f} V with "
                               f"{state}, where its function gives {expected}")
        watts = values[f"power{number}"]
        if watts < 0:
            raise RunError(f"{task.cell} at {task.corner.name}: the supplies take in {-watts:g} W with {state}")
        leakage.append((state, watts * 1e12))
    return leakage
