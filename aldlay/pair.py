"""Common-centroid pair: two matched sg13_hv devices in two rows of unit fingers."""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw, matched, mos, netlist
from .tech import technology

# net names of the two devices: gate and drain; the sources meet on S and the body is B
NETS = {"A": ("G1", "D1"), "B": ("G2", "D2")}
SWAP = str.maketrans("AB", "BA")


@dataclass
class Pair:
    cell: object
    model: str
    unit_width: float
    unit_length: float
    units: int
    pattern: tuple
    terminals: dict = field(default_factory=dict)
    halves: list = field(default_factory=list)


def default_pattern(units):
    if units % 4:
        raise ValueError(f"units a side {units} must be a multiple of 4 for the default pattern ABBA over BAAB; "
                         f"give a pattern for other counts")
    row = "ABBA" * (units // 4)
    return row, row.translate(SWAP)[::-1]


def read_pattern(pattern, units):
    """Two rows of equal length over A and B, with units of each letter."""
    if isinstance(pattern, str):
        rows = tuple(pattern.split("/"))
    elif isinstance(pattern, (tuple, list)) and all(isinstance(row, str) for row in pattern):
        rows = tuple(pattern)
    else:
        raise ValueError(f"pattern {pattern!r} must be a string such as 'ABBA/BAAB' or a pair of rows")
    if len(rows) != 2:
        raise ValueError(f"pattern {pattern!r} must have two rows")
    if len(rows[0]) != len(rows[1]) or not all(rows) or set("".join(rows)) - set("AB"):
        raise ValueError(f"pattern {pattern!r} must be two rows of equal length over A and B")
    for letter in "AB":
        count = "".join(rows).count(letter)
        if count != units:
            raise ValueError(f"pattern {pattern!r} holds {count} units of {letter}, not the {units} units a side")
    return rows


def draw_pair(cell, model, unit_width, unit_length, units, pattern=None, labels=True, tech=None):
    """Draws the pair into cell: unit sizes in um, units of each device, rows such as "ABBA/BAAB".

    The second row is drawn as the first one is, turned by 180 degrees with the two devices'
    roles exchanged, so both devices see the same wiring whenever the pattern allows it."""
    tech = tech or technology()
    finger, gate = matched.check(tech, model, unit_width, unit_length)
    mos.whole("units a side", units)
    mos.within_reach("units a side", units, matched.row_length(tech, model, finger, gate, units))
    rows = read_pattern(pattern if pattern is not None else default_pattern(units), units)
    for row in rows:
        matched.column_owners(row)
    layout = cell.layout()
    pair = Pair(cell, model, unit_width, unit_length, units, rows)

    # upper row as drawn, lower row turned about the middle of the shared source line
    halves = []
    for index, (row, roles) in enumerate(((rows[0], "AB"), (rows[1][::-1], "BA"))):
        first, second = roles
        half = layout.create_cell(f"{cell.name}_row{index + 1}")
        geometry = matched.draw_half(
            half, tech, model, finger, gate, row.translate(str.maketrans(roles, "AB")),
            {"A": NETS[first], "B": NETS[second]},
            gate_order=[NETS[first][0], NETS[second][0]], drain_order=[NETS[second][1], NETS[first][1]],
            left=[NETS[first][0], NETS[first][1]], right=[NETS[second][0], NETS[second][1]], joined=True)
        halves.append((half, geometry))
    upper, lower = halves[0][1], halves[1][1]
    twice_x = upper.activ[0] + upper.activ[2]
    cell.insert(db.CellInstArray(halves[0][0].cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(halves[1][0].cell_index(), db.Trans(2, False, twice_x, 2 * upper.centre)))
    pair.halves = [upper, lower]

    # pins on the upper half's lines and risers, which the lower half continues
    pair.terminals = {net: ("Metal3", upper.risers[net]) for pin in NETS.values() for net in pin}
    pair.terminals["S"] = ("Metal2", upper.source_line)
    pair.terminals["B"] = ("Metal1", upper.body[0])
    if labels:
        draw.pins(cell, tech, pair.terminals)
    return pair


def from_netlist(path, cell_name, first, second, pattern=None, **options):
    """A new layout holding cell_name: the pair of instances first and second of the schematic
    netlist, with the unit length and width from first and as many units as its fingers."""
    one, other = netlist.device(path, cell_name, first), netlist.device(path, cell_name, second)
    if (one.model, one.width, one.length, one.fingers) != (other.model, other.width, other.length, other.fingers):
        raise netlist.NetlistError(f"{first} and {second} in {path} are not the same device")
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name)
    unit = round(one.width / one.fingers, 6)
    pair = draw_pair(cell, one.model, unit, one.length, one.fingers, pattern, **options)
    return layout, cell, pair
