"""Q disturbance and recovery in benches/hold.sp, read from the tables that the deck writes.

In the D copies Q must keep the value stored on the first edge from the start of the train
to the end. In the reset copies Q must be low at each release of RESET_B and stay low until
the next rising edge. The disturbance is the largest distance of Q from its required level
in those stretches, in percent of VDD, over every copy of every flip-flop. The recovery
figure counts the releases after which the first rising edge at least the recovery time
later does not store D.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from master import BenchError, column, crossings, greatest, read_table, report, run_folder, value_at  # noqa: E402


def excursion(time, output, start, end, level):
    """Largest |Q - level| over the samples from start to end."""
    found = [abs(value - level) for moment, value in zip(time, output) if start <= moment <= end]
    if not found:
        raise BenchError(f"no samples between {start:.4g} s and {end:.4g} s")
    return max(found)


def stored_stretches(time, train_clock, vdd):
    """The D copies hold their value from the first edge of the train to the end."""
    rising = crossings(time, train_clock, vdd / 2, True)
    if not rising:
        raise BenchError("the train clock never rises")
    return [(rising[0], time[-1])]


def release_stretches(time, clock, reset_b, vdd):
    """(release, next rising edge) for every release that an edge follows."""
    rising = crossings(time, clock, vdd / 2, True)
    released = crossings(time, reset_b, vdd / 2, True)
    if not rising:
        raise BenchError("the clock never rises")
    if not released:
        raise BenchError("RESET_B is never released")
    stretches = [(release, next(edge for edge in rising if edge > release)) for release in released if rising[-1] > release]
    if not stretches:
        raise BenchError("no release of RESET_B is followed by a clock edge")
    return stretches


def edges_to_store(time, clock, reset_b, output, vdd):
    """For each release, the rising edges after it up to the one that Q rises after, or None if Q stays low."""
    rising = crossings(time, clock, vdd / 2, True)
    asserted = crossings(time, reset_b, vdd / 2, False)
    counts = []
    for release, _ in release_stretches(time, clock, reset_b, vdd):
        stop = next((moment for moment in asserted if moment > release), time[-1])
        risen = next((moment for moment in crossings(time, output, vdd / 2, True) if release < moment < stop), None)
        counts.append(None if risen is None else sum(release < edge < risen for edge in rising))
    return counts


def recovery_time(table, where):
    """The recovery time that the deck writes as the vector v(recovery)."""
    recovery = column(table, "v(recovery)", where)[0]
    if not 0 < recovery < 1e-8:
        raise BenchError(f"the recovery time {recovery:.3g} s is not a time the deck can state")
    return recovery


def recovery_misses(time, clock, reset_b, output, vdd, recovery):
    """(misses, releases judged): D is high, so Q must be high before the edge after the first edge at least recovery after a release."""
    rising = crossings(time, clock, vdd / 2, True)
    asserted = crossings(time, reset_b, vdd / 2, False)
    misses = judged = 0
    for release in crossings(time, reset_b, vdd / 2, True):
        later = [moment for moment in rising if moment >= release + recovery]
        stop = next((moment for moment in asserted if moment > release), time[-1])
        if len(later) < 2 or later[1] > stop:
            continue
        following = later[1]
        judged += 1
        misses += value_at(time, output, following - 10e-12) <= vdd / 2
    if not judged:
        raise BenchError("no release is followed by two edges before RESET_B is asserted again")
    return misses, judged


def measure(folder, vdd):
    """({cell: largest excursion in volts}, {cell: [edges to store]}, {cell: [recovery misses, releases judged]})."""
    table = read_table(folder / "hold_d.txt")
    time = table["time"]
    stretch = stored_stretches(time, column(table, "v(clk_train)", "hold_d.txt"), vdd)
    found = {}
    for name in table:
        match = re.fullmatch(r"v\(q_d([01])_(hold|middle|end)_(\w+)\)", name)
        if match:
            level = vdd * int(match[1])
            for start, end in stretch:
                found.setdefault(match[3], []).append(excursion(time, table[name], start, end, level))
    table = read_table(folder / "hold_reset.txt")
    time, clock = table["time"], column(table, "v(clk)", "hold_reset.txt")
    recovery = recovery_time(table, "hold_reset.txt")
    edges, recoveries = {}, {}
    for name in table:
        match = re.fullmatch(r"v\(q_r(\d+)_(\w+)\)", name)
        if match:
            reset_b = column(table, f"v(reset_{match[1]})", "hold_reset.txt")
            for start, end in release_stretches(time, clock, reset_b, vdd):
                found.setdefault(match[2], []).append(excursion(time, table[name], start, end, 0.0))
            edges.setdefault(match[2], []).extend(edges_to_store(time, clock, reset_b, table[name], vdd))
            misses, judged = recovery_misses(time, clock, reset_b, table[name], vdd, recovery)
            total = recoveries.setdefault(match[2], [0, 0])
            total[0] += misses
            total[1] += judged
    if not found:
        raise BenchError("the tables name no flip-flop output")
    if set(recoveries) != set(found):
        raise BenchError("a flip-flop has D copies but no reset copies")
    return {cell: greatest(values) for cell, values in found.items()}, edges, recoveries


def main():
    folder, vdd = run_folder()
    per_cell, edges, recoveries = measure(folder, vdd)
    for cell, volts in per_cell.items():
        counts = [count for count in edges.get(cell, []) if count is not None]
        never = len(edges.get(cell, [])) - len(counts)
        stored = f"after at most {max(counts)} edges" if counts else "on no edge"
        misses, judged = recoveries[cell]
        print(f"{cell}: largest excursion {volts * 1e3:.1f} mV; after a release Q stores D {stored}, and never after {never} releases; "
              f"the first edge past the recovery time missed D after {misses} of {judged} releases")
    print(f"q_disturb_pct = {greatest(per_cell.values()) / vdd * 100:.6g}")
    print(f"recovery_errors = {greatest(misses for misses, _ in recoveries.values())}")


if __name__ == "__main__":
    report(main, "hold")
