"""Generator benchmark: builds every case alone on one core and tabulates width, work and time.

Each build is a separate process pinned to one core, so its wall time is that of a
one-core machine. Several builds may run at once, each on a core of its own. Width,
work and rounds come from the lines that the build writes to its log; a log without
them counts as a failed build.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIELDS = ("cell", "set", "devices", "bound_um", "placed_um", "width_um", "sites", "work", "rounds", "wall_s", "result",
          "commit")
SITE_UM = 0.48

LIBRARY = ("cells", ["gd8_inv_1"])
CASES = ("tests/cases", ["inv_2", "inv_4", "buf_4", "gd8_cross_2", "latch_keeper", "dff_static", "mux2_tg",
                         "dffr_shaped", "dffr_gate_c"])
FIXTURES = ("tests/fixtures", [
    "four_stack_inverter", "long_channel_oai", "long_channel_stack",
    "oai_buffered", "or3_stacked", "six_stack_nand",
    "mixed_series_twelve", "wide_long_channel_stack", "wide_pullup_long_channel",
    "dffr_master", "dffr_master_core", "dffr_sense",
])
SETS = {"library": LIBRARY, "case": CASES, "fixture": FIXTURES}


class BenchmarkError(Exception):
    pass


def count_devices(path):
    devices = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xm":
            devices += 1
    return devices


def read_log(text):
    """Width, summed work and rounds from a build log; None where the build wrote no summary."""
    width = None
    work = 0.0
    rounds = None
    total = None
    for line in text.splitlines():
        found = re.match(r"place: \d+ columns, width ([\d.]+) um", line)
        if found:
            width = float(found.group(1))
        found = re.match(r"place: spread to ([\d.]+) um", line)
        if found:
            width = float(found.group(1))
        found = re.match(r"place (?:width|span): \w+, objective \S+, work ([\d.]+)", line)
        if found:
            work += float(found.group(1))
        found = re.match(r"route: [^,]+(?:, [^,]+)*, (\d+) rounds, work ([\d.]+)$", line)
        if found:
            rounds = int(found.group(1))
            work += float(found.group(2))
        # the build's own total counts the work of failed attempts too
        found = re.match(r"build: \S+, work ([\d.]+) of", line)
        if found:
            total = float(found.group(1))
    if width is None or rounds is None:
        return None
    return width, work if total is None else total, rounds


def read_widths(text):
    """The width bound and the placed width from a build log, each None where the log has none."""
    bound = placed = None
    for line in text.splitlines():
        found = re.match(r"place: width bound ([\d.]+) um", line)
        if found:
            bound = float(found.group(1))
        found = re.match(r"place: \d+ columns, width ([\d.]+) um", line)
        if found:
            placed = float(found.group(1))
    return bound, placed


def commit_name(root):
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode:
        raise BenchmarkError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


def build_one(name, folder, label, out, core, commit):
    spice = Path(folder) / f"{name}.spice"
    if not spice.exists():
        raise BenchmarkError(f"{spice}: schematic is missing")
    run_folder = Path(out) / name
    environment = dict(os.environ, PYTHONHASHSEED="0")

    def pin():
        os.sched_setaffinity(0, {core})

    start = time.monotonic()
    finished = subprocess.run(
        [sys.executable, "-m", "gd8.build", "--out", str(run_folder), "--cells-dir", str(folder), name],
        capture_output=True, text=True, env=environment, preexec_fn=pin,
    )
    wall = time.monotonic() - start
    log_path = run_folder / "log" / f"{name}.log"
    text = log_path.read_text() if log_path.exists() else ""
    summary = read_log(text)
    bound, placed = read_widths(text)
    built = finished.returncode == 0 and summary is not None
    row = {
        "cell": name, "set": label, "devices": count_devices(spice), "wall_s": f"{wall:.1f}",
        "commit": commit, "result": "layout" if built else "no layout",
        "bound_um": "" if bound is None else f"{bound:.2f}", "placed_um": "" if placed is None else f"{placed:.2f}",
        "width_um": "", "sites": "", "work": "", "rounds": "",
    }
    if summary is not None:
        width, work, rounds = summary
        row.update(width_um=f"{width:.2f}", sites=round(width / SITE_UM), work=f"{work:.1f}", rounds=rounds)
    if not built:
        reason = (finished.stderr.strip().splitlines() or ["no summary in the log"])[-1]
        row["result"] = "no layout: " + reason.split(": ", 1)[-1][:80]
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.benchmark")
    parser.add_argument("--out", default="reports/generator.csv")
    parser.add_argument("--runs", default="build/benchmark")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sets", default="library,case,fixture")
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    cores = sorted(os.sched_getaffinity(0))
    if args.jobs < 1 or args.jobs > len(cores):
        print(f"gd8.benchmark: --jobs must be between 1 and {len(cores)}", file=sys.stderr)
        return 1
    try:
        commit = commit_name(Path.cwd())
        work = []
        for label in args.sets.split(","):
            if label not in SETS:
                raise BenchmarkError(f"unknown set {label}")
            folder, names = SETS[label]
            work += [(name, folder, label) for name in names if not args.cells or name in args.cells]
        if not work:
            raise BenchmarkError("no cell to build")

        # one core per running build
        free = list(cores[:args.jobs])
        rows = []

        def run(item):
            core = free.pop()
            try:
                return build_one(*item, args.runs, core, commit)
            finally:
                free.append(core)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for row in pool.map(run, work):
                print(",".join(str(row[f]) for f in FIELDS), flush=True)
                rows.append(row)
    except BenchmarkError as error:
        print(f"gd8.benchmark: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by python -m gd8.benchmark at commit {commit}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
