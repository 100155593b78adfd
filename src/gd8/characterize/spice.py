"""Corners, deck headers, one-thread ngspice runs and the parsing of what they write."""

import math
import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gd8 import tech

KIT = tech.DEFAULT_KIT

# Same solver settings as signoff's re-simulation, so that both see the same waveforms.
TRAN_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
OP_OPTIONS = "klu abstol=1e-9 vntol=1e-5 itl1=1000"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"singular matrix|could not find|unknown (device|model|subckt)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def diode(self):
        return f"dio_{self.process}"


def read_corners(limits_path):
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise SimulationError(f"{limits_path}: specification file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{limits_path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise SimulationError(f"{limits_path}: a corner has no {missing}") from None
    if not corners:
        raise SimulationError(f"{limits_path}: no corner is given")
    return {corner.name: corner for corner in corners}


def kit_models(pdk_root=None):
    try:
        models = tech.kit_root(KIT, pdk_root) / "libs.tech" / "ngspice"
    except tech.TechError as error:
        raise SimulationError(str(error)) from None
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"{models}: the kit's ngspice models are missing")
    return models


def header(title, corner, models):
    lib = models / "models"
    return "\n".join([
        f"* {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {lib}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {lib}/cornerMOShv.lib mos_{corner.process}",
        f".lib {lib}/cornerRES.lib res_typ",
        f".lib {lib}/cornerCAP.lib cap_typ",
        f".lib {lib}/cornerHBT.lib hbt_typ",
        f".lib {lib}/cornerDIO.lib {corner.diode}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def spiceinit(models):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


@dataclass
class RunResult:
    log: str
    cpu_seconds: float


def run_ngspice(deck_text, folder, name, models):
    """Runs one deck in its own folder on one thread and returns its log and CPU time.

    The CPU time is the change in this process's reaped children, so a caller that runs
    decks side by side does so from separate processes.
    """
    folder = Path(folder)

    # A run that stops early writes no data, so an old file left here would be read in its
    # place. Start every process in an empty folder.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    for line in result.stdout.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"{folder / name}.sp: {line.strip()}")
    return RunResult(result.stdout, cpu)


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: '{text}' is not finite")
    return value


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path}: ngspice wrote no data") from None
    if len(lines) < 3:
        raise SimulationError(f"{path}: too few lines")
    heading = lines[0].split()
    wanted = ["time", *names]
    if [word.lower() for word in heading] != [word.lower() for word in wanted]:
        raise SimulationError(f"{path}: columns {heading} are not {wanted}")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(wanted)}")
        for column, field in zip(columns, fields):
            column.append(finite(field, f"{path}:{number}"))
    times = columns[0]
    if any(b < a for a, b in zip(times, times[1:])):
        raise SimulationError(f"{path}: time runs backwards")
    return dict(zip(wanted, columns))


def read_printed(log, names):
    """Values that ngspice printed as 'name = value', each name exactly once."""
    found = {}
    for line in log.splitlines():
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        found[name] = finite(text, name)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found
