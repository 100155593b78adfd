"""Sweeps of the CLK low width and of the data window for one flip-flop schematic.

Every point is one copy of the cell in a single ngspice run, clocked from DC for 40
cycles. ``widths`` gives the floor of C, the least swing of the last 10 cycles and the
misses from the 20th cycle on. ``window`` moves D as the master bench's capture copy does
and counts the misses after the first cycle.

    python3 benches/studies/sweep.py widths tt 0.8n 147p,210p
    python3 benches/studies/sweep.py window ss 1.2n 400p 150p:500p,150p:350p
    CELL=/tmp/variant.spice python3 benches/studies/sweep.py widths ss 1.2n 280p,400p
"""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from master import crossings, floors_of, read_table, sides_at_fall, train_cycles  # noqa: E402

CORNERS = {"tt": ("mos_tt", 1.2, 25), "ss": ("mos_ss", 1.08, 125), "cold": ("mos_ss", 1.08, -40)}
CYCLES = 40
UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(word):
    return float(word[:-1]) * UNITS[word[-1]] if word[-1] in UNITS else float(word)


def run(name, corner, body, vectors, stop):
    model, vdd, temperature = CORNERS[corner]
    cell = Path(os.environ.get("CELL", HERE.parents[1] / "cells" / "gd8_dffr_1.spice"))
    folder = Path("/tmp/gd8-study") / f"{name}_{cell.stem}"
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text((Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    deck = [f"* {name}", f".lib cornerMOSlv.lib {model}", f".temp {temperature}", f".param vdd={vdd}", cell.read_text(),
            "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", *body, ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
            f"tran 10p {stop}", "wrdata out.txt " + " ".join(vectors), ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment, check=True)
    return read_table(folder / "out.txt"), vdd


def widths(corner, high, lows):
    body, vectors, stop = [], [], 0
    for index, low in enumerate(lows):
        period = low + high
        stop = max(stop, 1e-9 + (CYCLES + 1) * period)
        body += [f"vclk{index} clk{index} 0 pulse(0 {{vdd}} {1e-9 - 25e-12} 50p 50p {high - 50e-12} {period})",
                 f"vd{index} d{index} 0 pulse({{vdd}} 0 {1e-9 + high + low / 2 - 25e-12} 50p 50p {period - 50e-12} {2 * period})",
                 f"x{index} d{index} clk{index} high q{index} qn{index} vdd 0 gd8_dffr_1", f"c{index} q{index} 0 5f"]
        vectors += [f"v(clk{index})", f"v(d{index})", f"v(q{index})", f"v(x{index}.c)", f"v(x{index}.m)", f"v(x{index}.m_n)"]
    table, vdd = run(f"widths_{corner}", corner, body, vectors, stop)
    time = table["time"]
    for index, low in enumerate(lows):
        clock = table[f"v(clk{index})"]
        cycles = train_cycles(time, clock, table[f"v(d{index})"], table[f"v(q{index})"], vdd)
        falling = crossings(time, clock, 0.9 * vdd, False)
        swings = [vdd - sides_at_fall(time, falling, edge, bit, table[f"v(x{index}.m)"], table[f"v(x{index}.m_n)"])[0]
                  for edge, bit, _ in cycles[-10:]]
        missed = sum(bit != stored for _, bit, stored in cycles[20:])
        floor = floors_of(time, clock, table[f"v(x{index}.c)"], vdd)[-1]
        print(f"{corner} high {high * 1e12:.0f} ps low {low * 1e12:.0f} ps: floor {floor:.3f} V, swing {min(swings):.3f} V, "
              f"missed {missed} of {len(cycles) - 20}")


def window(corner, high, low, pairs):
    period = low + high
    stop = 1e-9 + (CYCLES + 1) * period
    body = [f"vclk clk 0 pulse(0 {{vdd}} {1e-9 - 25e-12} 50p 50p {high - 50e-12} {period})",
            f"vbit bit 0 pulse({{vdd}} 0 {1e-9 + 1.5 * period - 25e-12} 50p 50p {2 * period - 50e-12} {4 * period})"]
    vectors = ["v(clk)"]
    for index, (setup, hold) in enumerate(pairs):
        body += [f"vwindow{index} window{index} 0 pulse(0 {{vdd}} {1e-9 - setup - 25e-12} 50p 50p {setup + hold - 50e-12} {period})",
                 f"bd{index} d{index} 0 v={{vdd}} - abs(v(bit) - v(window{index}))",
                 f"x{index} d{index} clk high q{index} qn{index} vdd 0 gd8_dffr_1", f"c{index} q{index} 0 5f"]
        vectors += [f"v(d{index})", f"v(q{index})"]
    table, vdd = run(f"window_{corner}", corner, body, vectors, stop)
    for index, (setup, hold) in enumerate(pairs):
        cycles = train_cycles(table["time"], table["v(clk)"], table[f"v(d{index})"], table[f"v(q{index})"], vdd)
        missed = sum(bit != stored for _, bit, stored in cycles[1:])
        print(f"{corner} low {low * 1e12:.0f} ps high {high * 1e12:.0f} ps setup {setup * 1e12:.0f} ps hold {hold * 1e12:.0f} ps: "
              f"missed {missed} of {len(cycles) - 1}")


def main(words):
    if len(words) == 4 and words[0] == "widths":
        widths(words[1], seconds(words[2]), [seconds(word) for word in words[3].split(",")])
    elif len(words) == 5 and words[0] == "window":
        pairs = [tuple(seconds(part) for part in pair.split(":")) for pair in words[4].split(",")]
        window(words[1], seconds(words[2]), seconds(words[3]), pairs)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
