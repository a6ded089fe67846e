"""Common-gate pair: two matched sg13_hv devices on one gate, each with its own source and drain."""

from dataclasses import dataclass, field

from . import draw, matched, mos, netlist, ratio
from .tech import technology

DIODES = (None, "A", "B")


@dataclass
class CommonGate:
    cell: object
    model: str
    unit_width: float
    unit_length: float
    units: int
    diode: str
    pattern: str
    terminals: dict = field(default_factory=dict)
    half: object = None


def roles(diode):
    """Gate, drain and source nets of A and B; a diode has its drain on G."""
    return {letter: ("G", "G" if diode == letter else f"D{letter}", f"S{letter}") for letter in "AB"}


def default_pattern(units):
    """B units split about the A units, with an inner dummy on either side of A: BxAAxB for 2."""
    if units % 2:
        raise ValueError(f"units a side {units} must be even for the default pattern; give a pattern for other counts")
    half = "B" * (units // 2)
    return f"{half}{matched.DUMMY}{'A' * units}{matched.DUMMY}{half}"


def read_pattern(pattern, units, diode):
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B", matched.DUMMY}:
        raise ValueError(f"pattern {pattern!r} must be one row over A, B and the inner dummy {matched.DUMMY}")
    for letter in "AB":
        if pattern.count(letter) != units:
            raise ValueError(f"pattern {pattern!r} holds {pattern.count(letter)} units of {letter}, not the {units} units a side")
    matched.column_roles(pattern, roles(diode))
    return pattern


def draw_common_gate(cell, model, unit_width, unit_length, units, pattern=None, diode="B", labels=True,
                     common_centroid=True, tech=None):
    """Draws the pair into cell: unit sizes in um, units of each device, a row such as "BxAAxB".

    A and B share the gate G and the body; A has its drain on DA and source on SA, B on DB and SB.
    With diode "A" or "B" that device's drain is G, joined to the gate line by a riser. Two units
    of A and B never share diffusion, so they are kept apart by inner dummies x."""
    tech = tech or technology()
    finger, gate = matched.check(tech, model, unit_width, unit_length)
    mos.whole("units a side", units)
    if diode not in DIODES:
        raise ValueError(f"diode {diode!r} must be one of None, 'A' or 'B'")
    if pattern is None:
        # the default row holds two dummies besides the units, and a huge one is refused before it is built
        mos.within_reach("units a side", units, matched.row_length(tech, model, finger, gate, 2 * units + 2))
        pattern = default_pattern(units)
    nets = roles(diode)
    row = read_pattern(pattern, units, diode)
    mos.within_reach("units a side", units, matched.row_length(tech, model, finger, gate, len(row)))
    if common_centroid:
        matched.refuse_off_centroid(tech, model, finger, gate, row, "A", "B")

    drains = [nets["A"][1], nets["B"][1]]
    half = matched.draw_half(cell, tech, model, finger, gate, row, nets, gate_order=["G"], drain_order=drains,
                             left=["G"] if diode else [], right=[], source_order=("SA", "SB"))
    pair = CommonGate(cell, model, unit_width, unit_length, units, diode, row, half=half)
    pair.terminals = {net: ("Metal2", half.lines[net][-1]) for net in drains + ["SA", "SB"] if net != "G"}
    pair.terminals["G"] = ("Metal3", half.risers["G"]) if diode else ("Metal2", half.lines["G"][0])
    pair.terminals["B"] = ("Metal1", half.body[0])
    if labels:
        draw.pins(cell, tech, pair.terminals)
    return pair


def from_netlist(path, cell_name, first, second, pattern=None, diode="B", into=None, **options):
    """A new layout holding cell_name (or the cell into): instances first (A) and second (B) of
    the schematic netlist, with the unit of first and as many units as its fingers."""
    if first == second:
        raise netlist.NetlistError(f"{first} is given as both A and B")
    one, other = netlist.device(path, cell_name, first), netlist.device(path, cell_name, second)
    for found in (one, other):
        ratio.single_finger_units(path, found)
    if (one.model, one.width, one.length, one.fingers) != (other.model, other.width, other.length, other.fingers):
        raise netlist.NetlistError(f"{first} and {second} in {path} are not the same device")
    if one.nets[1] != other.nets[1]:
        raise netlist.NetlistError(f"{first} and {second} in {path} do not share one gate")
    if one.nets[3] != other.nets[3]:
        raise netlist.NetlistError(f"{first} and {second} in {path} have the bodies {one.nets[3]} and "
                                   f"{other.nets[3]}, but the pair has one body net")
    for letter, found in (("A", one), ("B", other)):
        if (found.nets[0] == found.nets[1]) != (diode == letter):
            state = "is" if found.nets[0] == found.nets[1] else "is not"
            raise netlist.NetlistError(f"{found.name} in {path} {state} a diode, against diode={diode!r}")
    layout, cell = draw.target(cell_name, into)
    unit = round(one.width / one.fingers, 6)
    pair = draw_common_gate(cell, one.model, unit, one.length, one.fingers, pattern, diode, **options)
    return layout, cell, pair
