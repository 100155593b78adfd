"""Reads a cell schematic, folds wide devices into fingers and pairs P and N fingers by gate."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from gd8.tech import UNIT_NM

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    fingers: int = 1


@dataclass
class Finger:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    width: int
    length: int


@dataclass
class Column:
    gate: str
    length: int
    n: Finger = None
    p: Finger = None
    split: bool = False

    def row(self, kind):
        return self.n if kind == "n" else self.p

    def gates(self):
        """(rows, net, length) of each gate line: one for an ordinary column, one per row for a split one."""
        if not self.split:
            return [(tuple(k for k in ("n", "p") if self.row(k) is not None), self.gate, self.length)]
        return [(("n",), self.n.gate, self.n.length), (("p",), self.p.gate, self.p.length)]


def split_column(p, n):
    """A column whose P and N fingers have different gates, with the poly cut between the bands."""
    return Column(gate=f"{p.gate}/{n.gate}", length=max(p.length, n.length), n=n, p=p, split=True)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)


def parse_length(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"{where}: cannot read value {text!r}")
    suffix = match.group(2).lower()
    if suffix not in SCALE:
        raise NetlistError(f"{where}: unknown unit {match.group(2)!r}")
    metres = float(match.group(1)) * SCALE[suffix]
    units = round(metres * 1e9 / UNIT_NM)
    if abs(units * UNIT_NM - metres * 1e9) > 1e-3:
        raise NetlistError(f"{where}: {text} is not on the {UNIT_NM} nm grid")
    return units


def read(path, name=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: schematic is missing") from None

    # continuation lines
    joined = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    # In a library file of many subcircuits, such as the kit's, only the named one is read.
    library = name is not None and sum(1 for line in joined if line.lower().startswith(".subckt")) > 1
    cell = None
    skipping = False
    for number, line in enumerate(joined, 1):
        words = line.split()
        if skipping:
            skipping = not (words and words[0].lower() == ".ends")
            continue
        if words and words[0].lower() == "*.pininfo" and cell is not None:
            cell.directions.update(read_pininfo(words[1:], f"{path}:{number}"))
            continue
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt has no name")
            if library and words[1] != name:
                skipping = True
                continue
            cell = Cell(name=words[1], ports=words[2:])
        elif head == ".ends":
            break
        elif cell is None:
            continue
        elif head[0] in "xm":
            cell.devices.append(read_device(words, where))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: unsupported element {words[0]}")
    if cell is None and library:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if cell is None:
        raise NetlistError(f"{path}: no .subckt")

    # SPICE folds case, so two names that differ only in case are one net to LVS
    names = {}
    for net in cell.ports + [n for d in cell.devices for n in (d.drain, d.gate, d.source, d.bulk)]:
        other = names.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"{path}: nets {other} and {net} differ only in case")
    unknown = sorted(set(cell.directions) - set(cell.ports))
    if unknown:
        raise NetlistError(f"{path}: *.PININFO names {', '.join(unknown)}, which are not ports")
    if name and cell.name != name:
        raise NetlistError(f"{path}: subckt is {cell.name}, expected {name}")
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise NetlistError(f"{path}: port {supply} is missing")
    return cell


PIN_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def read_pininfo(words, where):
    """Port directions from a *.PININFO line, as in the kit's CDL (A:I Y:O VDD:B)."""
    result = {}
    for word in words:
        port, _, letter = word.partition(":")
        if letter.upper() not in PIN_DIRECTIONS:
            raise NetlistError(f"{where}: cannot read pin direction {word!r}")
        result[port] = PIN_DIRECTIONS[letter.upper()]
    return result


def read_device(words, where):
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5:
        raise NetlistError(f"{where}: expected drain gate source bulk model")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise NetlistError(f"{where}: model {model} is not an sg13_lv device")
    kind = MODELS[model]
    expected_bulk = "VSS" if kind == "n" else "VDD"
    if bulk != expected_bulk:
        raise NetlistError(f"{where}: bulk of {words[0]} must be {expected_bulk}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {words[0]} has no {key}")
    length = parse_length(params["l"], where)
    if length % 2:
        raise NetlistError(f"{where}: l of {words[0]} must be a whole number of {2 * UNIT_NM} nm")
    fingers = int(params.get("ng", "1"))
    if int(params.get("m", "1")) != 1:
        raise NetlistError(f"{where}: use ng, not m")
    return Device(
        name=words[0],
        kind=kind,
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        width=parse_length(params["w"], where),
        length=length,
        fingers=fingers,
    )


def fold(device, max_width, min_width):
    """Split a device into equal fingers no wider than max_width, on the unit grid."""
    count = max(device.fingers, -(-device.width // max_width))
    base, extra = divmod(device.width, count)
    widths = [base + (1 if i < extra else 0) for i in range(count)]
    if widths[-1] < min_width:
        raise NetlistError(
            f"{device.name}: finger width {widths[-1] * UNIT_NM} nm is under the contacted minimum"
        )
    fingers = []
    for i, width in enumerate(widths):
        # alternate fingers so that neighbours share their drain or source
        source, drain = (device.source, device.drain) if i % 2 == 0 else (device.drain, device.source)
        fingers.append(
            Finger(
                name=f"{device.name}.{i}" if count > 1 else device.name,
                kind=device.kind,
                gate=device.gate,
                source=source,
                drain=drain,
                width=width,
                length=device.length,
            )
        )
    return fingers


def columns(cell, template):
    """Fingers paired into columns: a P and an N finger with the same gate and length share one."""
    limits = {"n": template.nmos_max_width, "p": template.pmos_max_width}
    pools = {}
    for device in cell.devices:
        for finger in fold(device, limits[device.kind], template.contacted_width):
            pools.setdefault((finger.gate, finger.length), {"n": [], "p": []})[finger.kind].append(finger)
    result = []
    for (gate, length), pool in pools.items():
        for i in range(max(len(pool["n"]), len(pool["p"]))):
            result.append(
                Column(
                    gate=gate,
                    length=length,
                    n=pool["n"][i] if i < len(pool["n"]) else None,
                    p=pool["p"][i] if i < len(pool["p"]) else None,
                )
            )
    return result
