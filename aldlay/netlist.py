"""Device sizes from an xschem LVS netlist, so that a layout follows its schematic."""

import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    values: dict

    def um(self, key):
        return round(self.values[key] * 1e6, 6)

    @property
    def width(self):
        return self.um("w")

    @property
    def length(self):
        return self.um("l")

    @property
    def fingers(self):
        return int(round(self.values.get("ng", 1)))


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def _lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def cell_cards(path, cell):
    """The cards inside subcircuit cell in path, each split into words, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    cards, inside, found = [], False, False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif head == ".ends":
            inside = False
        elif inside:
            cards.append(words)
    if not found:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return cards


def read_cell(path, cell):
    """The MOS devices of subcircuit cell in path: {instance name: Device}."""
    devices = {}
    for words in cell_cards(path, cell):
        if words[0][0].lower() in "mx":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 5:
                raise NetlistError(f"{path}: {words[0]} has too few terminals")
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = number(value)
            devices[words[0]] = Device(words[0], tuple(positional[:4]), positional[4], values)
    if not devices:
        raise NetlistError(f"subcircuit {cell} in {path} holds no device")
    return devices


def device(path, cell, name):
    devices = read_cell(path, cell)
    if name not in devices:
        raise NetlistError(f"subcircuit {cell} in {path} has no device {name}; it has {', '.join(devices)}")
    found = devices[name]
    for key in ("w", "l"):
        if key not in found.values:
            raise NetlistError(f"{name} in {path} has no {key}")
    return found
