"""Generator benchmark: builds every case alone on one core and tabulates width, work and time.

Each build is a separate process pinned to one core, so its wall time is that of a
one-core machine. Several builds may run at once, each on a core of its own. Width,
work and rounds come from the lines that the build writes to its log; a log without
them counts as a failed build. The kit's own cells are read from the kit's SPICE file
in place, and the report sets each width beside that of the kit's layout in its LEF.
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

from gd8 import tech

FIELDS = ("cell", "set", "devices", "bound_um", "placed_um", "width_um", "kit_um", "ratio", "sites", "work", "rounds",
          "wall_s", "result", "commit")
SITE_UM = 0.48

LIBRARY = ("cells", ["gd8_inv_1"])
CASES = ("tests/cases", ["inv_2", "inv_4", "buf_4", "gd8_cross_2", "latch_keeper", "dff_static", "mux2_tg",
                         "dffr_shaped", "dffr_gate_c"])
FIXTURES = ("tests/fixtures", [
    "four_stack_inverter", "long_channel_oai", "long_channel_stack",
    "oai_buffered", "or3_stacked", "six_stack_nand",
    "mixed_series_twelve", "wide_long_channel_stack", "wide_pullup_long_channel",
    "dffr_master", "dffr_master_core", "dffr_sense",
    "five_stack_pullup_buffered", "nand4_stack_buffered", "mixed_stack_buffered",
    "long_channel_aoi_buffered", "complex_eighteen", "five_stack_nand", "four_stack_nand",
])

# The kit cells are read in place from the kit's own files, so their set has no folder.
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT = (None, ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a22oi_1",
              "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_dlhq_1"])
SETS = {"library": LIBRARY, "case": CASES, "fixture": FIXTURES, "kit": KIT}


class BenchmarkError(Exception):
    pass


def count_devices(path, name=None):
    """Devices of the file, or of its subcircuit name alone where the file holds many."""
    devices = 0
    inside = name is None
    found = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if name is not None and head == ".subckt":
            inside = words[1:2] == [name]
            found = found or inside
        elif name is not None and head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            devices += 1
    if not found and name is not None:
        raise BenchmarkError(f"{path}: no subcircuit {name}")
    return devices


def kit_files(pdk_root=None):
    """The kit's SPICE and LEF files of its standard cells."""
    try:
        root = tech.kit_root(pdk_root=pdk_root)
    except tech.TechError as error:
        raise BenchmarkError(str(error)) from None
    files = root / KIT_SPICE, root / KIT_LEF
    for path in files:
        if not path.is_file():
            raise BenchmarkError(f"{path}: kit file is missing")
    return files


def kit_width(path, name):
    """Width in um of the named MACRO of a LEF file, from its SIZE."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchmarkError(f"{path}: LEF is missing") from None
    inside = False
    width = None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if words[:1] == ["MACRO"]:
            if inside:
                raise BenchmarkError(f"{path}:{number}: MACRO {name} has no END")
            inside = words[1:] == [name]
        elif inside and words[:1] == ["SIZE"]:
            found = re.fullmatch(r"SIZE (\d*\.?\d+) BY (\d*\.?\d+) ;", " ".join(words))
            if not found or float(found.group(1)) <= 0:
                raise BenchmarkError(f"{path}:{number}: cannot read the SIZE of MACRO {name}: {line.strip()!r}")
            width = float(found.group(1))
        elif inside and words == ["END", name]:
            if width is None:
                raise BenchmarkError(f"{path}: MACRO {name} has no SIZE")
            return width
    if inside:
        raise BenchmarkError(f"{path}: MACRO {name} has no END")
    raise BenchmarkError(f"{path}: no MACRO {name}")


def kit_cell(name, spice, lef):
    """Devices and kit width of a kit cell, which must be in both files."""
    return count_devices(spice, name), kit_width(lef, name)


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


def build_one(name, spice, label, out, core, commit, kit_lef=None):
    """One row of the report. A kit cell gives the kit's SPICE file as spice and its LEF as kit_lef."""
    spice = Path(spice)
    if not spice.exists():
        raise BenchmarkError(f"{spice}: schematic is missing")
    if kit_lef is None:
        devices, kit_um = count_devices(spice), None
        source = ["--cells-dir", str(spice.parent)]
    else:
        devices, kit_um = kit_cell(name, spice, kit_lef)
        source = ["--netlist", str(spice)]
    run_folder = Path(out) / name
    environment = dict(os.environ, PYTHONHASHSEED="0")

    def pin():
        os.sched_setaffinity(0, {core})

    start = time.monotonic()
    finished = subprocess.run(
        [sys.executable, "-m", "gd8.build", "--out", str(run_folder), *source, name],
        capture_output=True, text=True, env=environment, preexec_fn=pin,
    )
    wall = time.monotonic() - start
    log_path = run_folder / "log" / f"{name}.log"
    text = log_path.read_text() if log_path.exists() else ""
    summary = read_log(text)
    bound, placed = read_widths(text)
    built = finished.returncode == 0 and summary is not None
    row = {
        "cell": name, "set": label, "devices": devices, "wall_s": f"{wall:.1f}",
        "commit": commit, "result": "layout" if built else "no layout",
        "bound_um": "" if bound is None else f"{bound:.2f}", "placed_um": "" if placed is None else f"{placed:.2f}",
        "width_um": "", "kit_um": "" if kit_um is None else f"{kit_um:.2f}", "ratio": "",
        "sites": "", "work": "", "rounds": "",
    }
    if summary is not None:
        width, work, rounds = summary
        row.update(width_um=f"{width:.2f}", sites=round(width / SITE_UM), work=f"{work:.1f}", rounds=rounds)
    if built and kit_um is not None:
        row["ratio"] = f"{width / kit_um:.2f}"
    if not built:
        reason = (finished.stderr.strip().splitlines() or ["no summary in the log"])[-1]
        row["result"] = "no layout: " + reason.split(": ", 1)[-1][:80]
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gd8.benchmark")
    parser.add_argument("--out", default="reports/generator.csv")
    parser.add_argument("--runs", default="build/benchmark")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sets", default="library,case,fixture,kit", help=f"sets to build, from {','.join(SETS)}")
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)

    cores = sorted(os.sched_getaffinity(0))
    if args.jobs < 1 or args.jobs > len(cores):
        print(f"gd8.benchmark: --jobs must be between 1 and {len(cores)}", file=sys.stderr)
        return 1
    try:
        commit = commit_name(Path.cwd())
        labels = args.sets.split(",")
        work = []
        for label in labels:
            if label not in SETS:
                raise BenchmarkError(f"unknown set {label}")
            folder, names = SETS[label]
            chosen = [name for name in names if not args.cells or name in args.cells]
            if label == "kit" and chosen:
                spice, lef = kit_files()
                work += [(name, spice, label, lef) for name in chosen]
            else:
                work += [(name, Path(folder) / f"{name}.spice", label, None) for name in chosen]
        unknown = sorted(set(args.cells) - {name for name, *_ in work})
        if unknown:
            raise BenchmarkError(f"{', '.join(unknown)}: no such cell in the sets {','.join(labels)}")
        if not work:
            raise BenchmarkError("no cell to build")

        # Every kit cell is looked up before the first build, so that a kit without one
        # fails at once rather than after the other builds.
        for name, spice, label, lef in work:
            if lef is not None:
                kit_cell(name, spice, lef)

        # one core per running build
        free = list(cores[:args.jobs])
        rows = []

        def run(item):
            core = free.pop()
            try:
                name, spice, label, lef = item
                return build_one(name, spice, label, args.runs, core, commit, lef)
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
