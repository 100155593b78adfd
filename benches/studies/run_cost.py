"""CPU cost of one 5 x 5 clock-to-Q table of gd8_dffr_1 on its schematic, as the characteriser would run it.

The deck is the characteriser's own transient deck: D is held, CLK rises and falls with a
straight ramp from a DC start, and each of the 25 points is one run stepped with alter in
one ngspice process on one thread. It prints the runs, the CPU seconds and the cost per run
at the corner given (tt or ss).

    PYTHONPATH=src build/venv/bin/python benches/studies/run_cost.py tt
"""

import sys
import tempfile
from pathlib import Path

from gd8.characterize import runs, spice, tables
from gd8.characterize.waveform import Thresholds

ROOT = Path(__file__).resolve().parents[2]
CELL = "gd8_dffr_1"


def main(corner_name):
    corner = spice.read_corners(ROOT / "signoff" / "gd8.limits.toml")[corner_name]
    models = spice.kit_models()
    netlist = ROOT / "cells" / f"{CELL}.spice"
    ports = runs.read_ports(netlist, CELL)
    thresholds = Thresholds()
    inputs, outputs = ("D", "CLK", "RESET_B"), ("Q", "Q_N")

    plan = []
    for _, _, slew, load in tables.Grid().points():
        edges = runs.two_edges(slew, True, thresholds)
        sources = {"D": runs.pwl([], corner.vdd, 1), "RESET_B": runs.pwl([], corner.vdd, 1),
                   "CLK": runs.pwl(edges, corner.vdd, 0)}
        loads = {"Q": load * runs.PF, "Q_N": runs.CAPACITANCE_LOAD_PF * runs.PF}
        plan.append(runs.Run(sources, loads, edges[1].end + runs.TAIL_NS * runs.NS,
                             runs.time_step(slew, thresholds)))
    deck, _ = runs.transient_deck("clock_to_q", CELL, ports, netlist, corner, models, inputs, outputs, plan)

    with tempfile.TemporaryDirectory(prefix="gd8-run-cost-") as folder:
        result = spice.run_ngspice(deck, folder, "clock_to_q", models)
    print(f"{CELL} schematic at {corner.name}: {len(plan)} runs, {result.cpu_seconds:.2f} core-s, "
          f"{result.cpu_seconds / len(plan):.3f} core-s per run")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
