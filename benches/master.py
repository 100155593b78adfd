"""Figures of the master bench, read from the tables that benches/master.sp writes.

Each flip-flop is measured on its own: the cycle from which node C settles, then over the
sixteen cycles after it the swing, the errors and the clock-to-Q against the DC start, and
beside them the slave's trip step, the replica threshold, CL and C1 by charge. The figures
printed are the least or worst of each over the flip-flops. Any missing, short or garbled
table, or a quantity that cannot be measured, stops the bench with an error.
"""

import math
import os
import re
import sys
from pathlib import Path

SETTLE_VOLTS = 1e-3
SETTLE_CYCLES = 64
WINDOW = 16
THRESHOLD_AMPS = 100e-9
REPORTED_CYCLES = (0, 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)


class BenchError(Exception):
    pass


# tables

def read_table(path):
    """Columns of a wrdata table with vector names, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise BenchError(f"{path.name} has no header of vector names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise BenchError(f"{path.name}:{number} has {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name}:{number} holds a value that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path.name}:{number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path.name} holds no data")
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path.name}: its first column does not rise")
    return dict(zip(names, columns))


def column(table, name, where):
    if name not in table:
        raise BenchError(f"{where} has no vector {name}")
    return table[name]


# waveforms

def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"no data at {moment:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising):
    """Times at which the waveform passes level in the given sense."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_crossing(time, values, level, rising, start, end):
    for moment in crossings(time, values, level, rising):
        if start < moment < end:
            return moment
    return None


# choices

def least(values):
    values = list(values)
    if not values:
        raise BenchError("no value to take the least of")
    return min(values)


def greatest(values):
    values = list(values)
    if not values:
        raise BenchError("no value to take the greatest of")
    return max(values)


def settle_cycle(floors, volts=SETTLE_VOLTS, most=SETTLE_CYCLES):
    """The first cycle whose floor moved by less than volts from the cycle before."""
    for cycle in range(1, min(len(floors), most + 1)):
        if abs(floors[cycle] - floors[cycle - 1]) < volts:
            return cycle
    raise BenchError(f"node C moved by {volts * 1e3:g} mV or more on every one of the first {most} cycles")


def lasting_from(states, wanted):
    """The first index from which every state equals wanted, or None."""
    start = None
    for index, state in enumerate(states):
        if state != wanted:
            start = None
        elif start is None:
            start = index
    return start


def threshold_voltage(gate, current, amps):
    """Gate voltage at which the drain current first reaches amps, interpolated in log(current)."""
    current = [abs(value) for value in current]
    for index in range(1, len(gate)):
        if current[index - 1] < amps <= current[index]:
            low, high = math.log(max(current[index - 1], 1e-30)), math.log(current[index])
            share = (math.log(amps) - low) / (high - low)
            return gate[index - 1] + share * (gate[index] - gate[index - 1])
    raise BenchError(f"the replica never reaches {amps:.3g} A")


def charge(time, current, start, end):
    """Integral of the current from start to end, by trapezoids on the samples inside."""
    points = [(moment, value) for moment, value in zip(time, current) if start <= moment <= end]
    if len(points) < 2:
        raise BenchError(f"no samples between {start:.4g} s and {end:.4g} s")
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


# CL, C1 and Eq. (1)

def load_by_charge(time, forced, current, vdd, where):
    """(CL, step): the charge into M over the forced step, divided by the step."""
    step = vdd - least(forced)
    leave = first_crossing(time, forced, vdd - 0.01 * step, False, 0, time[-1])
    arrive = first_crossing(time, forced, vdd - 0.99 * step, False, 0, time[-1])
    if leave is None or arrive is None or step < 0.1:
        raise BenchError(f"the forced ramp on M is not in {where}")
    return abs(charge(time, current, leave - 20e-12, arrive + 100e-12)) / step, step


def c1_by_charge(time, ramp, current, floor, top, where):
    """The replica's charge as its channel side passes from the floor of C to its top, over that excursion."""
    begin = first_crossing(time, ramp, floor, True, 0, time[-1])
    finish = first_crossing(time, ramp, top, True, 0, time[-1])
    if begin is None or finish is None or top <= floor:
        raise BenchError(f"the C1 replica in {where} does not cover {floor:.3f} V to {top:.3f} V")
    return abs(charge(time, current, begin, finish)) / (top - floor)


def eq1_c1(swing, vdd, floor, load):
    """C1 that shares its charge with CL to give the swing, from the floor of node C."""
    headroom = vdd - swing - floor
    if headroom <= 0:
        raise BenchError(f"VDD - Vswing - Vfloor is {headroom * 1e3:.1f} mV, so Eq. (1) has no C1 for {swing:.3f} V")
    return swing / headroom * load


# one flip-flop

def edges(time, clock, vdd, share=0.5):
    found = crossings(time, clock, share * vdd, True)
    if not found:
        raise BenchError("the clock never rises")
    return found


def train_cycles(time, clock, data, output, vdd):
    """(edge, D at the edge, Q just before the next edge) for every edge that has a next one."""
    rising = edges(time, clock, vdd)
    return [(edge, value_at(time, data, edge) > vdd / 2, value_at(time, output, following - 10e-12) > vdd / 2)
            for edge, following in zip(rising, rising[1:])]


def sides_at_fall(time, falling, edge, bit, node_m, node_m_n):
    """(low side, high side) of the master as CLK starts to fall after the edge; M is low when D was high."""
    end = next((moment for moment in falling if moment > edge), None)
    if end is None:
        raise BenchError(f"the clock does not fall after the edge at {edge:.4g} s")
    low, high = (node_m, node_m_n) if bit else (node_m_n, node_m)
    return value_at(time, low, end), value_at(time, high, end)


def floors_of(time, clock, node, vdd):
    return [value_at(time, node, edge) for edge in edges(time, clock, vdd, 0.1)]


def measure_cell(cell, folder, vdd, vtn_sizes):
    train = read_table(folder / "master_train.txt")
    where = "master_train.txt"
    time, clock, data = train["time"], column(train, "v(clk)", where), column(train, "v(d)", where)
    node_c = column(train, f"v(xtrain_{cell}.c)", where)
    node_m = column(train, f"v(xtrain_{cell}.m)", where)
    node_m_n = column(train, f"v(xtrain_{cell}.m_n)", where)
    output = column(train, f"v(q_train_{cell})", where)

    # settled window
    floors = floors_of(time, clock, node_c, vdd)
    settled = settle_cycle(floors)
    cycles = train_cycles(time, clock, data, output, vdd)
    if settled + WINDOW > len(cycles):
        raise BenchError(f"{cell} settles on cycle {settled}, too late for {WINDOW} cycles after it")
    window = range(settled, settled + WINDOW)
    falling = crossings(time, clock, 0.9 * vdd, False)

    # swing and errors
    swings, droops, pulse_errors, delays = [], [], 0, {True: [], False: []}
    for index in window:
        edge, bit, stored = cycles[index]
        low, high = sides_at_fall(time, falling, edge, bit, node_m, node_m_n)
        swings.append(vdd - low)
        droops.append(vdd - high)
        pulse_errors += stored != bit
        if index and bit != cycles[index - 1][1] and stored == bit and cycles[index - 1][2] != bit:
            following = cycles[index + 1][0] if index + 1 < len(cycles) else time[-1]
            moment = first_crossing(time, output, vdd / 2, bit, edge, following)
            if moment is not None:
                delays[bit].append(moment - edge)
    swing = least(swings)
    history = []
    for index in REPORTED_CYCLES:
        if index < len(cycles):
            edge, bit, _ = cycles[index]
            history.append((index, floors[index], vdd - sides_at_fall(time, falling, edge, bit, node_m, node_m_n)[0]))

    # DC start
    table = read_table(folder / "master_dc.txt")
    start = edges(table["time"], column(table, "v(clk_dc)", "master_dc.txt"), vdd)[0]
    from_dc, notes = {}, []
    for bit, name in ((True, "rise"), (False, "fall")):
        moment = first_crossing(table["time"], column(table, f"v(q_{name}_{cell})", "master_dc.txt"), vdd / 2, bit, start, table["time"][-1])
        if moment is None:
            notes.append(f"Q does not {name} after the edge from DC")
        else:
            from_dc[bit] = moment - start
        if not delays[bit]:
            notes.append(f"Q does not {name} on any edge of the settled window")
    spreads = [abs(delay - from_dc[bit]) / from_dc[bit] * 100 for bit in from_dc for delay in delays[bit]]

    # 30% short
    short = read_table(folder / "master_short.txt")
    where = "master_short.txt"
    short_clock = column(short, "v(clk_short)", where)
    short_floors = floors_of(short["time"], short_clock, column(short, f"v(xshort_{cell}.c)", where), vdd)
    # A train that fails may never settle, and its misses then count from cycle 64 on.
    try:
        short_settled = settle_cycle(short_floors)
    except BenchError:
        short_settled = SETTLE_CYCLES
    short_cycles = train_cycles(short["time"], short_clock, column(short, "v(d_short)", where), column(short, f"v(q_short_{cell})", where), vdd)
    if short_settled + WINDOW > len(short_cycles):
        raise BenchError(f"{cell}: the short train has too few cycles")
    short_errors = sum(stored != bit for _, bit, stored in short_cycles[short_settled:short_settled + WINDOW])

    # setup and hold
    capture = read_table(folder / "master_capture.txt")
    where = "master_capture.txt"
    capture_cycles = train_cycles(capture["time"], column(capture, "v(clk)", where), column(capture, "v(d_capture)", where),
                                  column(capture, f"v(q_capture_{cell})", where), vdd)
    capture_errors = sum(stored != bit for _, bit, stored in capture_cycles[1:])

    # slave trip
    trip = read_table(folder / "master_trip.txt")
    where = "master_trip.txt"
    steps = []
    for forced, name, wanted in ((f"v(xtripset_{cell}.m)", "tripset", True), (f"v(xtripreset_{cell}.m_n)", "tripreset", False)):
        cycles_forced = train_cycles(trip["time"], column(trip, "v(clk)", where), column(trip, forced, where),
                                     column(trip, f"v(q_{name}_{cell})", where), vdd)
        start = lasting_from([stored for _, _, stored in cycles_forced], wanted)
        if start is None:
            raise BenchError(f"{cell}: the slave never settles {'high' if wanted else 'low'} under the forced staircase")
        steps.append(vdd - value_at(trip["time"], column(trip, forced, where), cycles_forced[start][0]))
    trip_step = greatest(steps)

    # threshold
    table = read_table(folder / "master_vtn.txt")
    vtn = greatest(threshold_voltage(column(table, "v(vtn_gate)", "master_vtn.txt"), column(table, f"i(vvtn_{side}_{cell})", "master_vtn.txt"),
                                     THRESHOLD_AMPS * width / length)
                   for side, (width, length) in vtn_sizes.items())

    # CL by charge
    table = read_table(folder / "master_load.txt")
    load, amplitude = load_by_charge(table["time"], column(table, f"v(xload_{cell}.m)", "master_load.txt"),
                                     column(table, f"i(vload_{cell})", "master_load.txt"), vdd, f"master_load.txt for {cell}")

    # C1 by charge over its real excursion
    floor = floors[settled + WINDOW - 1]
    top = least(value_at(time, node_c, next(moment for moment in falling if moment > cycles[index][0])) for index in window)
    table = read_table(folder / "master_c1.txt")
    c1 = c1_by_charge(table["time"], column(table, f"v(c1_{cell})", "master_c1.txt"), column(table, f"i(vc1_{cell})", "master_c1.txt"),
                      floor, top, f"master_c1.txt for {cell}")
    c1_eq1 = eq1_c1(amplitude, vdd, floor, load)

    figures = {
        "swing_V": swing,
        "swing_margin_V": swing - vtn,
        "trip_margin_V": swing - trip_step,
        "capture_errors": capture_errors,
        "pulse_errors": pulse_errors,
        "short_pulse_errors": short_errors,
        "c1_eq1_error_pct": abs(c1 - c1_eq1) / c1_eq1 * 100,
        # context, judged by no row
        "settle_cycle": settled,
        "floor_V": floor,
        "high_droop_V": greatest(droops),
        "vtn_V": vtn,
        "trip_level_V": vdd - trip_step,
        "cl_fF": load * 1e15,
        "c1_fF": c1 * 1e15,
        "c1_eq1_fF": c1_eq1 * 1e15,
        "eq1_swing_V": c1 * (vdd - floor) / (c1 + load),
    }
    if not notes:
        figures["clk_to_q_spread_pct"] = greatest(spreads)
        figures["clk_to_q_rise_ps"] = greatest(delays[True]) * 1e12
        figures["clk_to_q_fall_ps"] = greatest(delays[False]) * 1e12
        figures["clk_to_q_dc_rise_ps"] = from_dc[True] * 1e12
        figures["clk_to_q_dc_fall_ps"] = from_dc[False] * 1e12
    return figures, notes, history


# the bench

WORST = {
    "swing_V": least, "swing_margin_V": least, "trip_margin_V": least, "capture_errors": greatest,
    "pulse_errors": greatest, "short_pulse_errors": least, "clk_to_q_spread_pct": greatest, "c1_eq1_error_pct": greatest,
}


def cells_in(folder):
    header = (folder / "master_train.txt").read_text().split("\n", 1)[0] if (folder / "master_train.txt").is_file() else ""
    found = re.findall(r"v\(xtrain_(\w+)\.c\)", header)
    if not found:
        raise BenchError("master_train.txt names no flip-flop")
    return found


def replica_sizes(deck, cell):
    """{side: (W, L)} of the threshold replicas of this cell in the deck."""
    sizes = {}
    for side, width, length in re.findall(rf"(?im)^xvtn_(m|m_n)_{cell}\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", deck):
        sizes[side.lower()] = (float(width), float(length))
    if set(sizes) != {"m", "m_n"}:
        raise BenchError(f"the deck has no threshold replica of both M and M_N for {cell}")
    return sizes


def combine(per_cell):
    """The worst of each figure over the flip-flops that have it. A figure that no flip-flop has is left out."""
    return {name: choose(figures[name] for figures in per_cell.values() if name in figures)
            for name, choose in WORST.items() if any(name in figures for figures in per_cell.values())}


def run_folder():
    """The run's folder and supply, as signoff hands them to a bench's post."""
    try:
        return Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def report(main, bench):
    try:
        main()
    except BenchError as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    folder, vdd = run_folder()
    deck = Path(__file__).with_suffix(".sp").read_text()
    per_cell = {}
    for cell in cells_in(folder):
        per_cell[cell], notes, history = measure_cell(cell, folder, vdd, replica_sizes(deck, cell))
        print(f"{cell}: " + ", ".join(f"{name} {value:.4g}" for name, value in per_cell[cell].items()))
        print(f"{cell}: cycle, floor and swing in V: " + "; ".join(f"{index} {floor:.3f} {swing:.3f}" for index, floor, swing in history))
        for note in notes:
            print(f"{cell}: {note}, so its clock-to-Q spread is not measured")
    for name, value in combine(per_cell).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    report(main, "master")
