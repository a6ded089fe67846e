"""SG13G2 layers and rule values, read from the kit at run time."""

import json
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DEVICE_TABLE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
DEVICE_KEYS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
DBU = 0.001  # um per database unit


class KitError(RuntimeError):
    pass


def kit_root(pdk_root=None, kit=KIT):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"no kit {kit} under {pdk_root}")
    return root


def spiceinit(pdk_root=None, kit=KIT):
    """The kit's ngspice setup, which a run folder needs as its .spiceinit"""
    path = kit_root(pdk_root, kit) / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise KitError(f"no ngspice setup of the kit at {path}")
    return path


def nm(value_um):
    return int(round(value_um / DBU))


@dataclass(frozen=True)
class Technology:
    layers: dict
    rules: dict
    devices: dict = field(default_factory=dict)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"the kit's layer map has no {key}")
        return self.layers[key]

    def rule(self, name):
        """A rule value in um, by its name in the kit's table (Cnt_b for Cnt.b)."""
        value = self.rules.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"the kit's rule table has no value for {name}")
        return float(value)

    def nm(self, name):
        return nm(self.rule(name))

    def device_range(self, model, key):
        """A device limit in um from the kit's PCell table, for example maxW of sg13_hv_nmos."""
        name = f"{DEVICE_KEYS.get(model, model)}_{key}"
        value = self.devices.get(name)
        match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?\d+)?)\s*u\s*", value) if isinstance(value, str) else None
        if not match:
            raise KitError(f"the kit's device table has no length for {name}")
        return float(match[1])

    @property
    def grid(self):
        return nm(self.rule("grid"))

    def up(self, value):
        """value in nm, rounded up to the manufacturing grid"""
        return math.ceil(value / self.grid - 1e-9) * self.grid

    def down(self, value):
        return math.floor(value / self.grid + 1e-9) * self.grid


def read_layers(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the layer map {path}: {error}") from error
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        number, datatype = source.split("/")
        layers[name.strip()] = (int(number), int(datatype))
    if not layers:
        raise KitError(f"the layer map {path} holds no layers")
    return layers


def _json_table(path, key, what):
    try:
        return json.loads(Path(path).read_text())[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the {what} {path}: {error}") from error


def read_rules(path):
    rules = _json_table(path, "drc_rules", "rule table")
    if not isinstance(rules, dict) or "grid" not in rules:
        raise KitError(f"the rule table {path} has no grid")
    return rules


def read_devices(path):
    devices = _json_table(path, "techParams", "device table")
    if not isinstance(devices, dict):
        raise KitError(f"the device table {path} holds no parameters")
    return devices


@lru_cache(maxsize=None)
def technology(pdk_root=None, kit=KIT):
    root = kit_root(pdk_root, kit)
    return Technology(read_layers(root / LAYER_PROPERTIES), read_rules(root / RULE_TABLE), read_devices(root / DEVICE_TABLE))
