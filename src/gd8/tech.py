"""Kit rule values, layer numbers and routing pitches, read from the installed PDK.

Every length is an integer in 5 nm units (the kit's manufacturing grid) and every
area is in units squared. Nothing here is typed in from a rule table: a value the
kit files lack, or one that is off the grid, is an error naming the file and rule.
"""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

UNIT_NM = 5
UNITS_PER_UM = 1000 // UNIT_NM

RULES_PATH = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS_PATH = "libs.tech/klayout/tech/sg13g2.lyp"
MAP_PATH = "libs.tech/klayout/tech/sg13g2.map"
TECH_LEF_PATH = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DEFAULT_KIT = "ihp-sg13g2"


class TechError(Exception):
    pass


def to_units(value_um, what):
    units = round(value_um * UNITS_PER_UM)
    if abs(units - value_um * UNITS_PER_UM) > 1e-6:
        raise TechError(f"{what}: {value_um} um is not on the {UNIT_NM} nm grid")
    return units


def to_um(units):
    return units / UNITS_PER_UM


def rule_key(name):
    """M1.b -> M1_b; Metal2 to Metal5 and Via2 to Via4 share the Mn and Vn rows."""
    key = name.replace(".", "_")
    match = re.fullmatch(r"M([2-5])_(\w+)", key)
    if match:
        return "Mn_" + match.group(2)
    match = re.fullmatch(r"V([2-4])_(\w+)", key)
    if match:
        return "Vn_" + match.group(2)
    return key


@dataclass
class RoutingLayer:
    name: str
    direction: str
    pitch: int
    offset: int
    width: int
    area: int = 0


@dataclass
class Tech:
    kit: str
    root: Path
    rule_values: dict
    layer_numbers: dict
    routing: dict = field(default_factory=dict)
    enclosures: dict = field(default_factory=dict)
    rules_file: Path = None
    layers_file: Path = None
    lef_file: Path = None

    def raw(self, name):
        key = rule_key(name)
        if key not in self.rule_values:
            raise TechError(f"{self.rules_file}: rule {name} ({key}) is missing")
        value = self.rule_values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TechError(f"{self.rules_file}: rule {name} has no number ({value!r})")
        return value

    def rule(self, name):
        return to_units(self.raw(name), f"{self.rules_file}: rule {name}")

    def area(self, name):
        value = self.raw(name) * UNITS_PER_UM * UNITS_PER_UM
        units = round(value)
        if abs(units - value) > 1e-6:
            raise TechError(f"{self.rules_file}: area rule {name} is not whole in grid units")
        return units

    def layer(self, name):
        if name not in self.layer_numbers:
            raise TechError(f"{self.layers_file}: layer {name} is missing")
        return self.layer_numbers[name]

    def enclosure(self, cut, side):
        """(side, endcap) enclosure of a cut by the metal below or above, from the technology LEF."""
        if (cut, side) not in self.enclosures:
            raise TechError(f"{self.lef_file}: {cut} has no ENCLOSURE {side.upper()}")
        return self.enclosures[(cut, side)]

    def metal(self, name):
        if name not in self.routing:
            raise TechError(f"{self.lef_file}: routing layer {name} is missing")
        return self.routing[name]


def kit_root(kit=DEFAULT_KIT, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise TechError(f"{root}: kit {kit} is not installed")
    return root


def read_rules(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TechError(f"{path}: rule file is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TechError(f"{path}: rule file cannot be parsed ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise TechError(f"{path}: no drc_rules table")
    return rules


def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise TechError(f"{path}: layer table is missing") from None
    except ElementTree.ParseError as error:
        raise TechError(f"{path}: layer table cannot be parsed ({error})") from None
    layers = {}
    for properties in tree.getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise TechError(f"{path}: layer {name} has an unreadable source {source!r}")
        layers[name] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise TechError(f"{path}: no layers found")
    return layers


def read_map(path):
    """Metal and via layers of the kit's stream layer map, named as in the layer table."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TechError(f"{path}: layer map is missing") from None
    except UnicodeDecodeError:
        raise TechError(f"{path}: layer map cannot be read as text") from None
    layers = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise TechError(f"{path}:{number}: unreadable layer map line {line.strip()!r}")
        name, purposes, layer, datatype = words[0], words[1].split(","), int(words[2]), int(words[3])
        if name == "NAME":
            if purposes[0].endswith("/PIN"):
                layers[purposes[0].replace("/PIN", ".text")] = (layer, datatype)
        elif "NET" in purposes or (purposes == ["PIN"] and name.startswith(("Via", "TopVia"))):
            layers.setdefault(f"{name}.drawing", (layer, datatype))
        elif purposes == ["PIN", "LEFPIN"]:
            layers[f"{name}.pin"] = (layer, datatype)
    if "Metal1.drawing" not in layers:
        raise TechError(f"{path}: no Metal1 in the layer map")
    return layers


def read_lef(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise TechError(f"{path}: technology LEF is missing") from None
    except UnicodeDecodeError:
        raise TechError(f"{path}: technology LEF cannot be read as text") from None


def read_enclosures(path, text):
    enclosures = {}
    for match in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        name, body = match.group(1), match.group(2)
        if not re.search(r"^\s*TYPE\s+CUT\s*;", body, re.M):
            continue
        for side, first, second in re.findall(r"^\s*ENCLOSURE\s+(BELOW|ABOVE)\s+([\d.]+)\s+([\d.]+)\s*;", body, re.M):
            enclosures[(name, side.lower())] = tuple(
                sorted(to_units(float(v), f"{path}: {name} ENCLOSURE {side}") for v in (first, second))
            )
    return enclosures


def read_routing(path, text):
    layers = {}
    for match in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        name, body = match.group(1), match.group(2)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue

        def number(key, required=True):
            found = re.search(rf"^\s*{key}\s+([-\d.]+)\s*;", body, re.M)
            if not found:
                if required:
                    raise TechError(f"{path}: layer {name} has no {key}")
                return 0
            return to_units(float(found.group(1)), f"{path}: {name} {key}")

        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        if not direction:
            raise TechError(f"{path}: layer {name} has no DIRECTION")
        area = re.search(r"^\s*AREA\s+([\d.]+)\s*;", body, re.M)
        layers[name] = RoutingLayer(
            name=name,
            direction=direction.group(1).lower(),
            pitch=number("PITCH"),
            offset=number("OFFSET", required=False),
            width=number("WIDTH"),
            area=round(float(area.group(1)) * UNITS_PER_UM**2) if area else 0,
        )
    if "Metal1" not in layers or "Metal2" not in layers:
        raise TechError(f"{path}: Metal1 or Metal2 routing layer is missing")
    return layers


def load(kit=DEFAULT_KIT, pdk_root=None):
    root = kit_root(kit, pdk_root)
    rules_file = root / RULES_PATH
    layers_file = root / LAYERS_PATH
    lef_file = root / TECH_LEF_PATH
    map_file = root / MAP_PATH
    lef_text = read_lef(lef_file)
    layer_numbers = read_layers(layers_file)

    # the stream map and the layer table must agree wherever both name a layer
    for name, numbers in read_map(map_file).items():
        if layer_numbers.setdefault(name, numbers) != numbers:
            raise TechError(f"{map_file} and {layers_file} disagree on {name}")
    tech = Tech(
        kit=kit,
        root=root,
        rule_values=read_rules(rules_file),
        layer_numbers=layer_numbers,
        routing=read_routing(lef_file, lef_text),
        enclosures=read_enclosures(lef_file, lef_text),
        rules_file=rules_file,
        layers_file=layers_file,
        lef_file=lef_file,
    )
    grid = tech.raw("grid")
    if abs(grid * 1000 - UNIT_NM) > 1e-9:
        raise TechError(f"{rules_file}: grid is {grid} um, the generator works on {UNIT_NM} nm")
    return tech
