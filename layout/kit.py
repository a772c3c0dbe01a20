"""Kit layer map and netlist reader for the layout scripts"""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is unset")
    return Path(root) / "ihp-sg13g2"


def layer_map(path=None):
    """Map 'Name.purpose' to (layer, datatype) from the kit's KLayout layer properties."""
    path = Path(path) if path else kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the layer map {path}: {error}") from error
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source") or ""
        found = re.match(r"\s*(\d+)/(\d+)", source)
        if name and found:
            layers[name.strip()] = (int(found.group(1)), int(found.group(2)))
    if not layers:
        raise KitError(f"no layers in {path}")
    return layers


def rule_values(path=None):
    """Rule values (um) from the kit's DRC deck defaults."""
    path = Path(path) if path else (
        kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    try:
        return json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the rule values {path}: {error}") from error


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """SPICE number to float (1.5u -> 1.5e-6)."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.strip().lower())
    if not found:
        raise KitError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


# unit capacitors of each capacitor in the array
CAP_UNITS = {"XC1": 4, "XC2": 4, "XC3": 4, "XCff": 1}


def unit_side(device, count, grid=0.005):
    """Side (um) of each of `count` square units with the device's area."""
    area = device.um("w") * device.um("l")
    return round(math.sqrt(area / count) / grid) * grid


class Device:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def um(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise KitError(f"{self.name} has no {key}")
            return default
        return number(self.params[key]) * 1e6

    @property
    def ng(self):
        return int(number(self.params.get("ng", "1")))


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = {}


def read_subcircuits(path):
    """Subcircuits of a SPICE file, with their instance lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            found[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise KitError(f"{path}: garbled instance line: {line}")
            current.devices[words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    if not found:
        raise KitError(f"{path}: no subcircuit")
    return found
