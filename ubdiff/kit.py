"""Design rules, layer numbers and routing pitches of the process kit."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

SUPPORTED = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
MODELS = "libs.tech/ngspice/models"


class KitError(Exception):
    pass


@dataclass
class Kit:
    name: str
    root: Path
    rule_file: Path
    rules: dict
    layers: dict
    pitches: dict

    @property
    def models_dir(self):
        return self.root / MODELS

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"rule {key} missing from {self.rule_file}")
        return self.rules[key]

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} missing from {self.root / LAYER_FILE}")
        return self.layers[key]

    def pitch(self, layer):
        if layer not in self.pitches:
            raise KitError(f"routing layer {layer} has no pitch in {self.root / TECH_LEF}")
        return self.pitches[layer]


def load(name=SUPPORTED, pdk_root=None):
    if name != SUPPORTED:
        raise KitError(f"kit {name!r} is not supported; only {SUPPORTED} is")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit folder {root} not found; check PDK_ROOT")

    rule_file = required(root, RULE_TABLE, "rule table")
    layer_file = required(root, LAYER_FILE, "layer file")
    lef_file = required(root, TECH_LEF, "tech LEF")
    return Kit(name, root, rule_file, read_rules(rule_file), read_layers(layer_file), read_pitches(lef_file))


def required(root, relative, what):
    path = root / relative
    if not path.is_file():
        raise KitError(f"{what} {path} not found")
    return path


# rule table

def read_rules(path):
    try:
        table = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"cannot read rule table {path}: {error}") from error
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict):
        raise KitError(f"rule table {path} has no drc_rules")
    return {key: float(value) for key, value in rules.items() if isinstance(value, (int, float))}


# layer numbers

def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read layer file {path}: {error}") from error

    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue

        # Sources can carry "@" view suffixes; only the leading "L/D" is the GDS number.
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            layers.setdefault(name.strip(), (int(match[1]), int(match[2])))
    return layers


# routing pitches

def read_pitches(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read tech LEF {path}: {error}") from error

    pitches = {}
    layer = None
    fields = {}
    for line in lines:
        words = line.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue

        # Via definitions also hold "LAYER x ;" lines; only a bare "LAYER x" opens a layer block.
        if layer is None:
            if words[0] == "LAYER" and len(words) == 2 and ";" not in line:
                layer, fields = words[1], {}
            continue
        if words[0] == "END" and words[1:] == [layer]:
            if fields.get("TYPE") == "ROUTING" and "PITCH" in fields:
                pitches[layer] = (float(fields["PITCH"]), float(fields.get("OFFSET", 0.0)),
                                  fields.get("DIRECTION", "").lower())
            layer = None
            continue
        if words[0] in ("TYPE", "DIRECTION", "PITCH", "OFFSET") and len(words) > 1:
            fields.setdefault(words[0], words[1])
    return pitches
