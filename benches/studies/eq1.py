"""Eq. (1) sizing of C1 for one flip-flop schematic, and the swing that C1 then gives.

At ss we measure CL by charge and the settled floor of node C with C1 as drawn, compute C1
from Eq. (1) for the target swing, redraw C1 by its channel length and measure again, until
drawn and computed C1 agree. The converged C1 and the C1 of the schematic then run at tt
and ss with D alternating, and we compare the settled swing with the swing that Eq. (1)
predicts from the same CL, floor and C1.

    python3 benches/studies/eq1.py
    CELL=/tmp/variant.spice python3 benches/studies/eq1.py
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from threading import Lock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from master import (WINDOW, BenchError, c1_by_charge, column, crossings, eq1_c1, floors_of, least,  # noqa: E402
                    load_by_charge, read_table, settle_cycle, sides_at_fall, train_cycles, value_at)


@dataclass(frozen=True)
class Corner:
    model: str
    vdd: float
    temperature: int
    low: float
    high: float


CORNERS = {
    "tt": Corner("mos_tt", 1.2, 25, 350e-12, 1.0e-9),
    "ss": Corner("mos_ss", 1.08, 125, 520e-12, 1.8e-9),
}
SIZED_AT = "ss"
SWING = 0.40
TOLERANCE = 0.20
ROUNDS = 8
SHORTEST = 0.13

CYCLES = 80
RAMP = 50e-12
FIRST = 1e-9
C1_RAMP = 20e-9
PARALLEL = 3
VECTORS = ("v(clk)", "v(d)", "v(q)", "v(xtrain.c)", "v(xtrain.m)", "v(xtrain.m_n)", "v(xload.m)", "i(vload)", "v(c1)", "i(vc1)")
CAPACITOR = re.compile(r"(?im)^(XC1\s+C\s+VDD\s+C\s+VSS\s+sg13_lv_nmos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)[ \t]*$")


# Eq. (1)

@dataclass(frozen=True)
class Capacitor:
    """An NMOS capacitor, total width and length in um."""
    width: float
    length: float
    fingers: int

    def sizes(self):
        return f"w={self.width:g}u l={self.length:g}u ng={self.fingers}"

    def __str__(self):
        return f"{self.fingers} x {self.width / self.fingers:g} / {self.length:g} um"


@dataclass(frozen=True)
class Round:
    number: int
    capacitor: Capacitor
    drawn: float
    load: float
    floor: float
    computed: float


def predicted_swing(c1, vdd, floor, load):
    return c1 * (vdd - floor) / (c1 + load)


def agree(drawn, computed, tolerance=TOLERANCE):
    return abs(drawn - computed) <= tolerance * computed


def lengthen(capacitor, drawn, computed):
    """The capacitor at the same width and fingers, its length scaled by computed over drawn C1."""
    length = round(capacitor.length * computed / drawn, 2)
    if length < SHORTEST:
        raise BenchError(f"C1 of {computed * 1e15:.2f} fF needs L = {length:g} um, below {SHORTEST:g} um")
    return replace(capacitor, length=length)


def iterate(measure, capacitor, vdd, swing=SWING, redraw=lengthen, rounds=ROUNDS, tolerance=TOLERANCE, report=None):
    """The rounds of Eq. (1) from the given capacitor until drawn and computed C1 agree.

    measure(capacitor) returns the drawn C1, CL and the floor, and redraw(capacitor, drawn,
    computed) the capacitor of the next round.
    """
    history = []
    for number in range(1, rounds + 1):
        drawn, load, floor = measure(capacitor)
        history.append(Round(number, capacitor, drawn, load, floor, eq1_c1(swing, vdd, floor, load)))
        if report:
            report(history[-1])
        if agree(drawn, history[-1].computed, tolerance):
            return history
        capacitor = redraw(capacitor, drawn, history[-1].computed)
    raise BenchError(f"drawn and computed C1 still differ by more than {tolerance:.0%} after {rounds} rounds")


# schematic

MISSING = "the schematic has no XC1 between C and VSS with its gate on VDD"


def drawn_capacitor(cell_text):
    match = CAPACITOR.search(cell_text)
    if match is None:
        raise BenchError(MISSING)
    return Capacitor(float(match[2]), float(match[3]), int(match[4]))


def redrawn(cell_text, capacitor):
    text, count = CAPACITOR.subn(lambda match: f"{match[1]} {capacitor.sizes()}", cell_text, count=1)
    if not count:
        raise BenchError(MISSING)
    return text


# one run

@dataclass(frozen=True)
class Figures:
    settled: int
    floor: float
    top: float
    swing: float
    misses: int
    checked: int
    load: float
    c1: float

    def eq1_swing(self, vdd):
        return predicted_swing(self.c1, vdd, self.floor, self.load)


def deck(corner, capacitor):
    stop = FIRST + (CYCLES + 1) * (corner.low + corner.high)
    return "\n".join([
        f"* Eq. (1) run, {corner.model} {corner.vdd} V {corner.temperature} C, C1 {capacitor}",
        f".lib cornerMOSlv.lib {corner.model}",
        f".temp {corner.temperature}",
        f".param vdd={corner.vdd} low={corner.low} high={corner.high} ramp={RAMP} first={FIRST} swing={SWING}",
        ".param period={low + high}",
        ".param load_edge={first + 2*period} load_start={load_edge + 1.5n}",
        ".include cell.spice",
        "vdd vdd 0 {vdd}",
        "vhigh high 0 {vdd}",
        "",
        "* train, D alternating and moving in the middle of the low phase",
        "vclk clk 0 pulse(0 {vdd} {first - ramp/2} {ramp} {ramp} {high - ramp} {period})",
        "vd d 0 pulse({vdd} 0 {first + high + low/2 - ramp/2} {ramp} {ramp} {period - ramp} {2*period})",
        "xtrain d clk high q qn vdd 0 gd8_dffr_1",
        "cq q 0 5f",
        "",
        "* CL by charge, with N1 off and M_N held high, as in benches/master.sp",
        "vclk_load clk_load 0 pwl(0 0 {load_edge - ramp/2} 0 {load_edge + ramp/2} {vdd})",
        "vload xload.m 0 pwl(0 {vdd} {load_start} {vdd} {load_start + 200p} {vdd - swing} "
        "{load_start + 600p} {vdd - swing} {load_start + 700p} {vdd})",
        "vload_high xload.m_n 0 {vdd}",
        "xload 0 clk_load high q_load qn_load vdd 0 gd8_dffr_1",
        "cq_load q_load 0 5f",
        "",
        "* C1 replica, its channel side ramped from VSS to VDD",
        f"vc1 c1 0 pwl(0 0 {C1_RAMP} {{vdd}})",
        f"xc1 c1 vdd c1 0 sg13_lv_nmos {capacitor.sizes()}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 10p {stop}",
        "wrdata out.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]) + "\n"


def figures(table, corner):
    """Settled swing, misses, floor, CL and drawn C1 of one run, read from its table.

    Drawn C1 is the charge of the replica over the real excursion of node C, from the floor
    to its top as CLK falls, divided by that excursion. Eq. (1) is a charge balance, and the
    capacitor works there near its threshold, where its gate-area value overstates it.
    """
    vdd, where = corner.vdd, "out.txt"
    time = table["time"]
    clock, data, output = (column(table, name, where) for name in ("v(clk)", "v(d)", "v(q)"))
    node_c, node_m, node_m_n = (column(table, f"v(xtrain.{node})", where) for node in ("c", "m", "m_n"))

    # settled window
    floors = floors_of(time, clock, node_c, vdd)
    settled = settle_cycle(floors)
    cycles = train_cycles(time, clock, data, output, vdd)
    if settled + WINDOW > len(cycles):
        raise BenchError(f"node C settles on cycle {settled}, too late for {WINDOW} cycles after it")
    window = cycles[settled:settled + WINDOW]
    falling = crossings(time, clock, 0.9 * vdd, False)

    # swing and misses
    swing = least(vdd - sides_at_fall(time, falling, edge, bit, node_m, node_m_n)[0] for edge, bit, _ in window)
    misses = sum(bit != stored for _, bit, stored in cycles[1:])

    # CL and C1 by charge
    load, _ = load_by_charge(time, column(table, "v(xload.m)", where), column(table, "i(vload)", where), vdd, where)
    floor = floors[settled + WINDOW - 1]
    top = least(value_at(time, node_c, next(moment for moment in falling if moment > edge)) for edge, _, _ in window)
    c1 = c1_by_charge(time, column(table, "v(c1)", where), column(table, "i(vc1)", where), floor, top, where)

    return Figures(settled, floor, top, swing, misses, len(cycles) - 1, load, c1)


def simulate(cell, name, capacitor):
    """Figures of the cell with C1 redrawn, from one ngspice run in its own folder."""
    corner = CORNERS[name]
    folder = Path("/tmp/gd8-study") / f"eq1_{cell.stem}_{name}_w{capacitor.width:g}_l{capacitor.length:g}_ng{capacitor.fingers}"
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text((Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    (folder / "cell.spice").write_text(redrawn(cell.read_text(), capacitor))
    (folder / "run.sp").write_text(deck(corner, capacitor))
    (folder / "out.txt").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if finished.returncode:
        raise BenchError(f"ngspice failed in {folder}, see run.log")
    return figures(read_table(folder / "out.txt"), corner)


class Runs:
    """ngspice runs on a few threads, each run once per corner and capacitor."""

    def __init__(self, cell, pool):
        self.cell, self.pool, self.started, self.lock = cell, pool, {}, Lock()

    def start(self, name, capacitor):
        with self.lock:
            key = (name, capacitor)
            if key not in self.started:
                self.started[key] = self.pool.submit(simulate, self.cell, name, capacitor)
            return self.started[key]

    def figures(self, name, capacitor):
        return self.start(name, capacitor).result()


# report

def print_round(entry):
    print(f"{entry.number:>5}  {entry.capacitor!s:>20}  {entry.drawn * 1e15:8.2f}  {entry.load * 1e15:6.2f}  "
          f"{entry.floor:7.3f}  {entry.computed * 1e15:11.2f}", flush=True)


def main():
    cell = Path(os.environ.get("CELL", HERE.parents[1] / "cells" / "gd8_dffr_1.spice")).resolve()
    schematic = drawn_capacitor(cell.read_text())
    sized_at = CORNERS[SIZED_AT]

    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = Runs(cell, pool)
        runs.start("tt", schematic)

        # rounds at ss
        print(f"Eq. (1) for {cell.name} at {SIZED_AT}, {sized_at.vdd} V, {sized_at.temperature} C, target swing {SWING:.2f} V, "
              f"C1 redrawn by its length")
        print("round                    C1  drawn fF   CL fF  floor V  computed fF")

        def measure(capacitor):
            result = runs.figures(SIZED_AT, capacitor)
            return result.c1, result.load, result.floor

        history = iterate(measure, schematic, sized_at.vdd, report=print_round)
        converged = history[-1].capacitor
        print(f"converged on C1 {converged}, {converged.sizes()}, drawn {history[-1].drawn * 1e15:.2f} fF "
              f"against {history[-1].computed * 1e15:.2f} fF from Eq. (1)")

        # both capacitors at both corners
        for name in CORNERS:
            runs.start(name, converged)
        print()
        print("C1                      corner  settled  floor V  top V  CL fF  C1 fF  swing V  Eq. (1) swing V  misses")
        for capacitor in dict.fromkeys([converged, schematic]):
            for name, corner in CORNERS.items():
                result = runs.figures(name, capacitor)
                print(f"{capacitor!s:>20}  {name:>6}  {result.settled:7}  {result.floor:7.3f}  {result.top:5.3f}  "
                      f"{result.load * 1e15:5.2f}  {result.c1 * 1e15:5.2f}  {result.swing:7.3f}  {result.eq1_swing(corner.vdd):15.3f}  "
                      f"{result.misses:>2} of {result.checked}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"eq1: {error}")
