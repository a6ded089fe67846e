"""Current mirror: input and output units of one sg13_hv device interdigitated in one row."""

from dataclasses import dataclass, field
from itertools import product

from . import draw, matched, mos
from .tech import technology

# the input unit is diode connected: gate and drain on IN
ROLES = {"I": ("IN", "IN"), "O": ("IN", "OUT")}
LONGEST_SEARCH = 24


@dataclass
class Mirror:
    cell: object
    model: str
    unit_width: float
    unit_length: float
    input_units: int
    output_units: int
    pattern: str
    terminals: dict = field(default_factory=dict)
    half: object = None


def palindrome(input_units, output_units):
    """The palindromic row (common centroid) with the shortest runs of one device, first in order,
    or None where no such row shares diffusion."""
    total = input_units + output_units
    found = []
    for head in product("IO", repeat=total // 2):
        for middle in (("I", "O") if total % 2 else ("",)):
            row = "".join(head) + middle + "".join(head)[::-1]
            if row.count("I") != input_units:
                continue
            try:
                matched.column_owners(row)
            except ValueError:
                continue
            found.append((matched.longest_run(row), row))
    return min(found)[1] if found else None


def default_pattern(input_units, output_units):
    total = input_units + output_units
    if total > LONGEST_SEARCH:
        raise ValueError(f"{total} units is over the {LONGEST_SEARCH} for which a default pattern is searched; "
                         f"give a pattern")
    row = palindrome(input_units, output_units)
    if row is None:
        raise ValueError(f"no common-centroid row holds {input_units} input and {output_units} output units "
                         f"with shared diffusion; {advice(input_units, output_units)}; to draw another row, give it "
                         f"as pattern with common_centroid=False")
    return row


def read_pattern(pattern, input_units, output_units):
    if not isinstance(pattern, str) or not pattern or set(pattern) - set("IO"):
        raise ValueError(f"pattern {pattern!r} must be one row over I and O")
    for letter, units in (("I", input_units), ("O", output_units)):
        if pattern.count(letter) != units:
            raise ValueError(f"pattern {pattern!r} holds {pattern.count(letter)} units of {letter}, not {units}")
    matched.column_owners(pattern)
    return pattern


def centroid_offset(row):
    """Distance between the mean positions of the I and the O units, in unit pitches."""
    return matched.centroid_offset(row, "I", "O")


def nearest_common_centroid(input_units, output_units):
    """The smallest multiple of the ratio that has a common-centroid row, as (input, output, row), or None."""
    factor = 1
    while factor * (input_units + output_units) <= LONGEST_SEARCH:
        row = palindrome(factor * input_units, factor * output_units)
        if row is not None:
            return factor * input_units, factor * output_units, row
        factor += 1
    return None


def advice(input_units, output_units):
    found = nearest_common_centroid(input_units, output_units)
    if found is None:
        return f"no multiple of {input_units} to {output_units} up to {LONGEST_SEARCH} units has one either"
    if found[:2] == (input_units, output_units):
        return f"the row {found[2]} of the same units is common-centroid"
    return f"draw {found[0]} to {found[1]} instead, which has the common-centroid row {found[2]}"


def draw_mirror(cell, model, unit_width, unit_length, input_units, output_units, pattern=None, labels=True,
                common_centroid=True, tech=None):
    """Draws the mirror into cell: unit sizes in um, input to output ratio in whole units.

    A pattern whose input and output centroids differ is refused unless common_centroid is False."""
    tech = tech or technology()
    finger, gate = matched.check(tech, model, unit_width, unit_length)
    # each count alone first, so a huge one is named
    for name, units in (("input units", input_units), ("output units", output_units)):
        mos.whole(name, units)
        mos.within_reach(name, units, matched.row_length(tech, model, finger, gate, units))
    total = input_units + output_units
    mos.within_reach("input and output units", total, matched.row_length(tech, model, finger, gate, total))
    if pattern is None:
        pattern = default_pattern(input_units, output_units)
    row = read_pattern(pattern, input_units, output_units)
    if common_centroid and centroid_offset(row):
        matched.refuse_off_centroid(tech, model, finger, gate, row, "I", "O", advice(input_units, output_units))

    half = matched.draw_half(cell, tech, model, finger, gate, row.translate(str.maketrans("IO", "AB")),
                             {"A": ROLES["I"], "B": ROLES["O"]}, gate_order=["IN"], drain_order=["OUT", "IN"],
                             left=["IN"], right=[])
    mirror = Mirror(cell, model, unit_width, unit_length, input_units, output_units, row, half=half)
    mirror.terminals = {"IN": ("Metal3", half.risers["IN"]), "OUT": ("Metal2", half.lines["OUT"][0]),
                        "S": ("Metal2", half.source_line), "B": ("Metal1", half.body[0])}
    if labels:
        draw.pins(cell, tech, mirror.terminals)
    return mirror


def from_netlist(path, cell_name, input_device, output_device, pattern=None, **options):
    """A new layout holding cell_name: the mirror of two instances of the schematic netlist, with
    the unit of the input device and as many units as each device has fingers."""
    one, other, unit = matched.shared_unit(path, cell_name, input_device, output_device)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name)
    mirror = draw_mirror(cell, one.model, unit, one.length, one.fingers, other.fingers, pattern, **options)
    return layout, cell, mirror
