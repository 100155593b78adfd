"""Errors of one mismatch sample of benches/mismatch.sp, read from the tables that the deck writes.

An error is a cycle after the first on which the capture copy's Q missed D, a release
after which Q left its low level by more than a tenth of VDD before the next edge, or a
release after which the first edge at least the recovery time later did not store D. The
figure is the count over every flip-flop, and every sample must show none.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from hold import excursion, recovery_misses, recovery_time, release_stretches  # noqa: E402
from master import BenchError, column, first_crossing, read_table, report, run_folder, train_cycles  # noqa: E402

DISTURBANCE_SHARE = 0.10


def capture(table, cell, vdd):
    """(errors, largest clock-to-Q in seconds) of the capture copy; the delay shows that mismatch acts."""
    where = "mismatch_capture.txt"
    time, output = table["time"], column(table, f"v(q_capture_{cell})", where)
    cycles = train_cycles(time, column(table, "v(clk)", where), column(table, "v(d_capture)", where), output, vdd)
    if len(cycles) < 2:
        raise BenchError(f"{where} holds fewer than two cycles")
    errors, delays = 0, []
    for index, (edge, bit, stored) in enumerate(cycles[1:], 1):
        errors += stored != bit
        following = cycles[index + 1][0] if index + 1 < len(cycles) else time[-1]
        if stored == bit and cycles[index - 1][2] != bit:
            moment = first_crossing(time, output, vdd / 2, bit, edge, following)
            if moment is not None:
                delays.append(moment - edge)
    if not delays:
        raise BenchError(f"Q of {cell} never changes after an edge in {where}")
    return errors, max(delays)


def release_errors(table, cell, vdd):
    """(disturbed releases, recovery misses) over the release copies of one flip-flop."""
    where = "mismatch_reset.txt"
    time, clock = table["time"], column(table, "v(clk)", where)
    recovery = recovery_time(table, where)
    copies = [match[1] for match in (re.fullmatch(rf"v\(q_r(\d+)_{cell}\)", name) for name in table) if match]
    if not copies:
        raise BenchError(f"{where} has no release copy of {cell}")
    disturbed = misses = 0
    for copy in copies:
        reset_b = column(table, f"v(reset_{copy})", where)
        output = table[f"v(q_r{copy}_{cell})"]
        for start, end in release_stretches(time, clock, reset_b, vdd):
            disturbed += excursion(time, output, start, end, 0.0) > DISTURBANCE_SHARE * vdd
        misses += recovery_misses(time, clock, reset_b, output, vdd, recovery)[0]
    return disturbed, misses


def cells_in(table):
    found = re.findall(r"v\(q_capture_(\w+)\)", " ".join(table))
    if not found:
        raise BenchError("mismatch_capture.txt names no flip-flop")
    return found


def measure(folder, vdd):
    """{cell: (capture errors, disturbed releases, recovery misses, largest clock-to-Q)}."""
    captured = read_table(folder / "mismatch_capture.txt")
    reset = read_table(folder / "mismatch_reset.txt")
    return {cell: (*capture(captured, cell, vdd), *release_errors(reset, cell, vdd)) for cell in cells_in(captured)}


def main():
    folder, vdd = run_folder()
    per_cell = measure(folder, vdd)
    for cell, (missed, delay, disturbed, late) in per_cell.items():
        print(f"{cell}: {missed} capture misses, {disturbed} disturbed releases, {late} missed recoveries, clock-to-Q up to {delay * 1e12:.1f} ps")
    print(f"errors = {sum(missed + disturbed + late for missed, _, disturbed, late in per_cell.values())}")
    print(f"clk_to_q_ps = {max(delay for _, delay, _, _ in per_cell.values()) * 1e12:.6g}")


if __name__ == "__main__":
    report(main, "mismatch")
