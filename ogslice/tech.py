import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(LookupError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"process kit {kit!r} is not installed under {pdk_root()}")
    return path


class Technology:
    """Layer numbers and rule values of one process kit, read by name."""

    def __init__(self, kit=KIT):
        self.kit = kit
        self.root = kit_path(kit)
        self.klayout = self.root / "libs.tech" / "klayout" / "tech"
        self.layer_map = self.klayout / "sg13g2.lyp"
        self.rules_file = self.klayout / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        for path in (self.layer_map, self.rules_file):
            if not path.is_file():
                raise KitError(f"process kit {kit!r} has no {path.name} at {path.parent}")
        self._layers = self._read_layers()
        self._rules = self._read_rules()

    def _read_layers(self):
        layers = {}
        for entry in ElementTree.parse(self.layer_map).getroot().iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source:
                continue
            found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
            if found:
                layers[name.strip()] = (int(found.group(1)), int(found.group(2)))
        return layers

    def _read_rules(self):
        with open(self.rules_file) as stream:
            return json.load(stream)["drc_rules"]

    def layer(self, name):
        """(layer, datatype) of 'Activ' (drawing) or 'Metal1.pin'."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self._layers:
            raise KeyError(f"layer {name!r} is not in the layer map of {self.kit}")
        return self._layers[key]

    def rule(self, name):
        """Value of a rule, by its name in the layout rules ('M1.b') or the values file ('M1_b')."""
        key = name.replace(".", "_")
        if key not in self._rules:
            raise KeyError(f"rule {name!r} is not in the rule values of {self.kit}")
        value = self._rules[key]
        if not isinstance(value, (int, float)):
            raise KeyError(f"rule {name!r} has no number in the rule values of {self.kit}")
        return float(value)


@lru_cache(maxsize=None)
def technology(kit=KIT):
    return Technology(kit)
