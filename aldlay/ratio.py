"""Matched units of two devices in an unequal whole-number ratio, on one gate line and one source."""

from dataclasses import dataclass, field

from . import draw, matched, mos, netlist
from .tech import technology

# neither device is a diode: the gate line G has its own pin
ROLES = {"A": ("G", "DA", "S"), "B": ("G", "DB", "S")}
LINES = ("DA", "DB", "S")
LONGEST_SEARCH = 24
MOST_DUMMIES = 2


@dataclass
class Ratio:
    cell: object
    model: str
    unit_width: float
    unit_length: float
    a_units: int
    b_units: int
    pattern: str
    terminals: dict = field(default_factory=dict)
    half: object = None


def centroid_offset(row):
    """Distance between the mean positions of the A and the B units, in unit pitches."""
    return matched.centroid_offset(row, "A", "B")


def common_centroid_rows(a_units, b_units, dummies):
    """Every row of a_units A, b_units B and dummies inner dummies whose A and B centroids coincide
    and whose A and B meet only on source columns of one parity."""
    total = a_units + b_units + dummies
    weights = [2 * place - (total - 1) for place in range(total)]
    found = []

    def reachable(count, moment, place):
        rest = weights[place:]
        return moment == 0 if count == 0 else sum(rest[:count]) <= -moment <= sum(rest[-count:])

    def extend(row, left_a, left_b, left_dummies, moment_a, moment_b, parity):
        place = len(row)
        if place == total:
            if moment_a == 0 and moment_b == 0:
                found.append(row)
            return
        if not (reachable(left_a, moment_a, place) and reachable(left_b, moment_b, place)):
            return
        weight = weights[place]
        for letter, left in (("A", left_a), ("B", left_b), (matched.DUMMY, left_dummies)):
            if not left:
                continue
            if letter == matched.DUMMY and (place in (0, total - 1) or row.endswith(matched.DUMMY)):
                continue
            meeting = parity
            if row and row[-1] not in (letter, matched.DUMMY) and letter != matched.DUMMY:
                # the column between units place - 1 and place is column place + 1
                if parity is not None and (place + 1) % 2 != parity:
                    continue
                meeting = (place + 1) % 2
            extend(row + letter, left_a - (letter == "A"), left_b - (letter == "B"),
                   left_dummies - (letter == matched.DUMMY),
                   moment_a + weight * (letter == "A"), moment_b + weight * (letter == "B"), meeting)

    extend("", a_units, b_units, dummies, 0, 0, None)
    return found


def default_pattern(a_units, b_units):
    """The common-centroid row with the fewest inner dummies, then the shortest runs of one device,
    first in order."""
    total = a_units + b_units
    if total > LONGEST_SEARCH:
        raise ValueError(f"{total} units is over the {LONGEST_SEARCH} for which a default pattern is searched; "
                         f"give a pattern")
    for dummies in range(MOST_DUMMIES + 1):
        rows = common_centroid_rows(a_units, b_units, dummies)
        if rows:
            return min(rows, key=lambda row: (matched.longest_run(row), row))
    raise ValueError(f"no row of {a_units} A and {b_units} B units with up to {MOST_DUMMIES} inner dummies is "
                     f"common-centroid; to draw another row, give it as pattern with common_centroid=False")


def read_pattern(pattern, a_units, b_units):
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B", matched.DUMMY}:
        raise ValueError(f"pattern {pattern!r} must be one row over A, B and the inner dummy {matched.DUMMY}")
    for letter, units in (("A", a_units), ("B", b_units)):
        if pattern.count(letter) != units:
            raise ValueError(f"pattern {pattern!r} holds {pattern.count(letter)} units of {letter}, not {units}")
    matched.column_roles(pattern, ROLES)
    return pattern


def draw_ratio(cell, model, unit_width, unit_length, a_units, b_units, pattern=None, labels=True,
               common_centroid=True, lines=LINES, line_space=None, tech=None):
    """Draws a_units of device A and b_units of device B into cell, with unit sizes in um.

    A pattern whose A and B centroids differ is refused unless common_centroid is False. lines
    orders the Metal2 lines below the row from the row down, and line_space (um) sets their space,
    Mn.e by default. The two drains couple less with S between them and a wider space."""
    tech = tech or technology()
    finger, gate = matched.check(tech, model, unit_width, unit_length)
    if (not isinstance(lines, (list, tuple)) or not all(isinstance(line, str) for line in lines)
            or sorted(lines) != sorted(LINES)):
        raise ValueError(f"lines {lines!r} must order {', '.join(LINES)}")
    space = None
    if line_space is not None:
        if mos.number("line space", line_space) > mos.LARGEST_UM:
            raise ValueError(f"line space {line_space:.10g} um is over the largest {mos.LARGEST_UM} um that aldlay draws")
        space = mos.on_grid(tech, "line space", line_space)
        if space < tech.nm("Mn_e"):
            raise ValueError(f"line space {line_space:g} um is under the {tech.rule('Mn_e'):g} um of Mn.e")
    for name, units in (("A units", a_units), ("B units", b_units)):
        mos.whole(name, units)
        mos.within_reach(name, units, matched.row_length(tech, model, finger, gate, units))
    if pattern is None:
        pattern = default_pattern(a_units, b_units)
    row = read_pattern(pattern, a_units, b_units)
    mos.within_reach("A and B units", a_units + b_units, matched.row_length(tech, model, finger, gate, len(row)))
    if common_centroid:
        matched.refuse_off_centroid(tech, model, finger, gate, row, "A", "B")

    def draw_row(target):
        return matched.draw_half(target, tech, model, finger, gate, row, ROLES, gate_order=["G"],
                                 drain_order=list(lines[:-1]), left=[], right=[], source_order=(lines[-1],),
                                 line_space=space)

    if space is not None:
        # The row's reach leaves out the lines below it, so a row with a line space of its own is
        # first drawn on a scratch layout, and its height is held to the largest drawing.
        scratch = draw.new_layout()
        trial = scratch.create_cell("trial")
        draw_row(trial)
        mos.within_reach("line space", f"{line_space:.10g} um", trial.bbox().height())

    half = draw_row(cell)
    ratio = Ratio(cell, model, unit_width, unit_length, a_units, b_units, row, half=half)
    ratio.terminals = {net: ("Metal2", half.lines[net][0]) for net in ("G", "DA", "DB", "S")}
    ratio.terminals["B"] = ("Metal1", half.body[0])
    if labels:
        draw.pins(cell, tech, ratio.terminals)
    return ratio


def single_finger_units(path, found):
    """Refuses an instance with a multiplier, whose units the row would draw only once."""
    multiplier = found.values.get("m", 1)
    if multiplier != 1:
        raise netlist.NetlistError(f"{found.name} in {path} has m={multiplier:g}, but a matched row draws one unit "
                                   f"for each finger; give the units as ng with m=1")


def from_netlist(path, cell_name, first, second, pattern=None, into=None, **options):
    """A new layout holding cell_name (or the cell into): instances first (A) and second (B) of
    the schematic netlist on the unit of first, with as many units as each device has fingers."""
    if first == second:
        raise netlist.NetlistError(f"{first} is given as both A and B")
    one, other, unit = matched.shared_unit(path, cell_name, first, second)
    for found in (one, other):
        single_finger_units(path, found)
        if found.nets[0] == found.nets[1]:
            raise netlist.NetlistError(f"{found.name} in {path} has its drain on its gate {found.nets[1]}, "
                                       f"but neither device of a ratio row is a diode")
    for what, many, position in (("gate", "gates", 1), ("source", "sources", 2), ("body", "bodies", 3)):
        if one.nets[position] != other.nets[position]:
            raise netlist.NetlistError(f"{first} and {second} in {path} have the {many} {one.nets[position]} and "
                                       f"{other.nets[position]}, but a ratio row has one {what} net")
    if one.nets[0] == other.nets[0]:
        raise netlist.NetlistError(f"{first} and {second} in {path} share the drain {one.nets[0]}, but a ratio row "
                                   f"has a drain line for each device")
    layout, cell = draw.target(cell_name, into)
    ratio = draw_ratio(cell, one.model, unit, one.length, one.fingers, other.fingers, pattern, **options)
    return layout, cell, ratio
