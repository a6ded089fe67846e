"""Matched units of two devices in an unequal whole-number ratio, on one gate line and one source,
in one row or folded into three."""

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from . import draw, matched, mos, netlist
from .tech import technology

# neither device is a diode: the gate line G has its own pin
ROLES = {"A": ("G", "DA", "S"), "B": ("G", "DB", "S")}
LINES = ("DA", "DB", "S")
LONGEST_SEARCH = 24
MOST_DUMMIES = 2

# folded rows: the shared lines between the top and middle rows, and the risers beside the rows
FOLDED_LINES = ("DA", "S", "DB")
FOLDED_RISERS = {"left": ("DA", "G"), "right": ("DB", "S")}
LONGEST_FOLDED_ROW = 12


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


@dataclass
class Fold:
    cell: object
    model: str
    unit_width: float
    unit_length: float
    a_units: int
    b_units: int
    pattern: str
    rows: tuple = ()
    terminals: dict = field(default_factory=dict)
    halves: list = field(default_factory=list)
    line_space: int = None  # nm
    row_pitch: int = None  # nm between the channel centres of neighbouring rows
    lines: dict = field(default_factory=dict)  # Metal2 boxes of each net, in the cell's coordinates
    risers: dict = field(default_factory=dict)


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


def read_lines(tech, lines, line_space):
    """The line space in nm, or None for Mn.e."""
    if (not isinstance(lines, (list, tuple)) or not all(isinstance(line, str) for line in lines)
            or sorted(lines) != sorted(LINES)):
        raise ValueError(f"lines {lines!r} must order {', '.join(LINES)}")
    if line_space is None:
        return None
    if mos.number("line space", line_space) > mos.LARGEST_UM:
        raise ValueError(f"line space {line_space:.10g} um is over the largest {mos.LARGEST_UM} um that aldlay draws")
    space = mos.on_grid(tech, "line space", line_space)
    if space < tech.nm("Mn_e"):
        raise ValueError(f"line space {line_space:g} um is under the {tech.rule('Mn_e'):g} um of Mn.e")
    return space


def check_units(tech, model, finger, gate, a_units, b_units):
    for name, units in (("A units", a_units), ("B units", b_units)):
        mos.whole(name, units)
        mos.within_reach(name, units, matched.row_length(tech, model, finger, gate, units))


def draw_ratio(cell, model, unit_width, unit_length, a_units, b_units, pattern=None, labels=True,
               common_centroid=True, lines=LINES, line_space=None, tech=None):
    """Draws a_units of device A and b_units of device B into cell, with unit sizes in um.

    A pattern whose A and B centroids differ is refused unless common_centroid is False. lines
    orders the Metal2 lines below the row from the row down, and line_space (um) sets their space,
    Mn.e by default. The two drains couple less with S between them and a wider space."""
    tech = tech or technology()
    finger, gate = matched.check(tech, model, unit_width, unit_length)
    space = read_lines(tech, lines, line_space)
    check_units(tech, model, finger, gate, a_units, b_units)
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


# folded rows

def split_rows(pattern):
    if not isinstance(pattern, str) or pattern.count("/") != 2:
        raise ValueError(f"pattern {pattern!r} must be three rows such as 'ABBAAB/ABxAA/ABBAAB'")
    rows = tuple(pattern.split("/"))
    if not all(rows) or set("".join(rows)) - {"A", "B", matched.DUMMY}:
        raise ValueError(f"pattern {pattern!r} must be three rows over A, B and the inner dummy {matched.DUMMY}")
    return rows


def read_folded(pattern, a_units, b_units, common_centroid=True):
    """The three rows of pattern, top first, refused unless they can be drawn and, when
    common_centroid, unless the outer rows hold equal counts and the bottom row mirrors the top one."""
    rows = split_rows(pattern)
    for letter, units in (("A", a_units), ("B", b_units)):
        count = "".join(rows).count(letter)
        if count != units:
            raise ValueError(f"pattern {pattern} holds {count} units of {letter}, not {units}")
    for row in rows:
        matched.column_roles(row, ROLES)
    top, middle = len(rows[0]), len(rows[1])
    if (top - middle) % 2 == 0:
        raise ValueError(f"pattern {pattern} has {top} places in its top row and {middle} in its middle row; "
                         f"they must differ by an odd number, so that the columns of the two rows, which share "
                         f"their lines, fall half a pitch apart")
    if common_centroid:
        for letter in ("A", "B"):
            upper, lower = rows[0].count(letter), rows[2].count(letter)
            if upper != lower:
                raise ValueError(f"pattern {pattern} holds {upper} units of {letter} in its top row and {lower} in "
                                 f"its bottom row; the outer rows must hold equal counts")
        if rows[2] != rows[0]:
            raise ValueError(f"pattern {pattern} has a bottom row that does not mirror its top row about the "
                             f"middle row; the bottom row must repeat the top row")
    return rows


def folded_offset(rows):
    """Distance between the A and the B centroids of three rows centred on one axis, as (x in unit
    pitches, y in row pitches)."""
    def centroid(letter):
        places = [(Fraction(2 * index - (len(row) - 1), 2), 1 - level)
                  for level, row in enumerate(rows) for index, unit in enumerate(row) if unit == letter]
        return sum(x for x, _ in places) / len(places), Fraction(sum(y for _, y in places), len(places))

    (a_x, a_y), (b_x, b_y) = centroid("A"), centroid("B")
    return abs(a_x - b_x), abs(a_y - b_y)


def drawable_rows(a_units, b_units, dummies):
    """Every row of these units whose A and B meet only on source columns."""
    found = []

    def extend(row, left):
        if not any(left.values()):
            try:
                matched.column_roles(row, ROLES)
            except ValueError:
                return
            found.append(row)
            return
        for letter, count in left.items():
            if count and not (letter == matched.DUMMY and (not row or row.endswith(matched.DUMMY))):
                extend(row + letter, {**left, letter: count - 1})

    extend("", {"A": a_units, "B": b_units, matched.DUMMY: dummies})
    return found


def own_offset(row):
    return centroid_offset(row) if "A" in row and "B" in row else 0


def folded_pattern(a_units, b_units):
    """The three rows with the shortest longest row whose centroids coincide, with the top row
    repeated at the bottom. Among equals it takes the fewest inner dummies, then the outer rows
    whose shares of A and of B are nearest, then the least distance between the A and B centroids
    of each row on its own, then the shortest runs, then the first in order."""
    def balance(row):
        # x moment about the row's centre in half pitches, over each device's whole count
        moments = {letter: sum(2 * index - (len(row) - 1) for index, unit in enumerate(row) if unit == letter)
                   for letter in ("A", "B")}
        return Fraction(moments["A"], a_units) - Fraction(moments["B"], b_units)

    if a_units + b_units > 3 * LONGEST_FOLDED_ROW:
        raise ValueError(f"{a_units + b_units} units is over the {3 * LONGEST_FOLDED_ROW} for which a default "
                         f"folded pattern is searched; give a pattern")
    for longest in range(1, LONGEST_FOLDED_ROW + 1):
        found = []
        for top_a in range(a_units // 2 + 1):
            for top_b in range(b_units // 2 + 1):
                middle_a, middle_b = a_units - 2 * top_a, b_units - 2 * top_b
                if not (top_a + top_b and middle_a + middle_b):
                    continue
                for top_dummies in range(MOST_DUMMIES + 1):
                    for middle_dummies in range(MOST_DUMMIES + 1):
                        lengths = (top_a + top_b + top_dummies, middle_a + middle_b + middle_dummies)
                        if max(lengths) != longest or (lengths[0] - lengths[1]) % 2 == 0:
                            continue
                        middles = {}
                        for middle in drawable_rows(middle_a, middle_b, middle_dummies):
                            middles.setdefault(balance(middle), []).append(middle)
                        for top in drawable_rows(top_a, top_b, top_dummies):
                            for middle in middles.get(-2 * balance(top), []):
                                share = abs(Fraction(top_a, a_units) - Fraction(top_b, b_units))
                                rank = (2 * top_dummies + middle_dummies, share, 2 * own_offset(top) + own_offset(middle),
                                        max(matched.longest_run(top), matched.longest_run(middle)))
                                found.append((rank, f"{top}/{middle}/{top}"))
        if found:
            return min(found)[1]
    raise ValueError(f"no three rows of {a_units} A and {b_units} B units, each of up to {LONGEST_FOLDED_ROW} places "
                     f"with up to {MOST_DUMMIES} inner dummies, are common-centroid; give a pattern")


def moved(box, dx, dy, flipped=False):
    if flipped:
        return (box[0] + dx, dy - box[3], box[2] + dx, dy - box[1])
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def draw_folded(cell, model, unit_width, unit_length, a_units, b_units, pattern=None, labels=True,
                common_centroid=True, lines=FOLDED_LINES, line_space=None, tech=None):
    """Draws the ratio folded into three rows on one gate net, with unit sizes in um and a
    pattern such as "ABBAAB/ABxAA/ABBAAB", top row first.

    The middle row is turned over so that it shares the top row's DA, DB and S lines, in the order
    of lines from the top row down. Its gate side faces the bottom row, whose own lines run below
    it. The line space is at least line_space (Mn.e by default) and is widened until the three
    rows sit at one pitch."""
    tech = tech or technology()
    finger, gate = matched.check(tech, model, unit_width, unit_length)
    least_space = read_lines(tech, lines, line_space) or tech.nm("Mn_e")
    check_units(tech, model, finger, gate, a_units, b_units)
    if pattern is None:
        pattern = folded_pattern(a_units, b_units)
    rows = read_folded(pattern, a_units, b_units, common_centroid)
    for row in rows:
        mos.within_reach("row", row, matched.row_length(tech, model, finger, gate, len(row)))
    pitch = mos.FingerPlan(tech, model, finger, gate, 1, "top").pitch
    if pitch % (2 * tech.grid):
        raise ValueError(f"unit length {unit_length:g} um gives a unit pitch of {pitch} nm, whose half is off the "
                         f"{tech.grid} nm grid; a folded row needs a unit length on a {2 * tech.grid} nm grid")
    if common_centroid:
        offset_x, _ = folded_offset(rows)
        if offset_x:
            raise ValueError(f"pattern {pattern} puts the centroids of A and B {float(offset_x * pitch):g} nm apart; "
                             f"to draw it anyway, pass common_centroid=False")

    layout = cell.layout()

    def draw_rows(space):
        made = []
        for index, (row, order, joined) in enumerate(((rows[0], lines, True), (rows[1], lines[::-1], True),
                                                      (rows[2], lines, False))):
            child = layout.create_cell(f"{cell.name}_row{index + 1}")
            half = matched.draw_half(child, tech, model, finger, gate, row, ROLES, gate_order=["G"],
                                     drain_order=list(order[:-1]), left=[], right=[], joined=joined,
                                     source_order=(order[-1],), line_space=space, body_to_join=False)
            made.append((child, half))
        return made

    # The middle row is turned over onto the top row's lines and the bottom row goes one pitch
    # below it. Where that leaves the ties between them under Act.b apart, the lines are spread.
    def placement(made):
        top, middle, bottom = (half for _, half in made)
        shift = top.lines[lines[0]][0][1] + middle.lines[lines[0]][0][3]
        gap = 2 * finger - shift - middle.ties[0][3] - bottom.ties[0][3]
        return shift, gap

    space = least_space
    made = draw_rows(space)
    shift, gap = placement(made)
    if gap < tech.nm("Act_b"):
        for child, _ in made:
            layout.delete_cell(child.cell_index())
        space += tech.up((tech.nm("Act_b") - gap) / 2)
        made = draw_rows(space)
        shift, gap = placement(made)
    (top_cell, top), (middle_cell, middle), (bottom_cell, bottom) = made
    bottom_y = 2 * shift - 2 * finger
    width = top.activ[2]
    middle_x, bottom_x = (width - middle.activ[2]) // 2, (width - bottom.activ[2]) // 2
    cell.insert(db.CellInstArray(top_cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(middle_cell.cell_index(), db.Trans(0, True, middle_x, shift)))
    cell.insert(db.CellInstArray(bottom_cell.cell_index(), db.Trans(0, False, bottom_x, bottom_y)))
    places = ((top, 0, 0, False), (middle, middle_x, shift, True), (bottom, bottom_x, bottom_y, False))
    fold = Fold(cell, model, unit_width, unit_length, a_units, b_units, pattern, rows,
                halves=[top, middle, bottom], line_space=space, row_pitch=finger - shift)

    rect = lambda name, box: draw.rect(cell, tech, name, box)
    bodies = [[moved(box, dx, dy, flipped) for box in half.body] for half, dx, dy, flipped in places]
    ties = [[moved(box, dx, dy, flipped) for box in half.ties] for half, dx, dy, flipped in places]

    # body spines beside the widest row, with every narrower row's ties run out to them
    spines = []
    low, high = bodies[2][0][1], bodies[0][0][3]
    for side, outer in ((0, min), (1, max)):
        edge = outer(body[side][side * 2] for body in bodies)
        column = next(body[side] for body in bodies if body[side][side * 2] == edge)
        spine = rect("Metal1", (column[0], low, column[2], high))
        spines.append(spine)
        for body, row_ties in zip(bodies, ties):
            vertical = body[side]
            if vertical[0] == spine[0]:
                continue
            # at a short pitch the gap to the spine is under M1.b, so it is filled along the whole vertical
            reach = (spine[2], vertical[0]) if side == 0 else (vertical[2], spine[0])
            if reach[1] - reach[0] < tech.nm("M1_b"):
                spans = [(vertical[1], vertical[3])]
            else:
                spans = [(max(tie[1], vertical[1]), min(tie[3], vertical[3])) for tie in row_ties]
            for bottom_y, top_y in spans:
                rect("Metal1", (reach[0], bottom_y, reach[1], top_y))

    # The P+ implants of the two ties between the middle and bottom rows would leave a gap under
    # pSD.b, so one box covers both.
    if mos.MODELS[model] == "nmos":
        rect("pSD", draw.grow(draw.bounds(ties[1][0], ties[2][0]), tech.nm("pSD_c1")))

    # one well and one thick-oxide box around all three rows
    for name in (("NWell", "ThickGateOx") if mos.MODELS[model] == "pmos" else ("ThickGateOx",)):
        drawn = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, tech, name)))
        box = drawn.bbox()
        rect(name, (box.left, box.bottom, box.right, box.top))

    # Metal2 lines of each net, with the shared ones once
    for half, dx, dy, flipped in places:
        for net, boxes in half.lines.items():
            for box in boxes:
                box = moved(box, dx, dy, flipped)
                same = [index for index, other in enumerate(fold.lines.setdefault(net, []))
                        if (other[1], other[3]) == (box[1], box[3])]
                if same:
                    other = fold.lines[net][same[0]]
                    fold.lines[net][same[0]] = draw.bounds(other, box)
                else:
                    fold.lines[net].append(box)

    # risers beside the spines, joined to the lines of their net
    line = spines[0][2] - spines[0][0]
    for side, nets in FOLDED_RISERS.items():
        x = spines[0][0] if side == "left" else spines[1][2]
        for net in nets:
            x = x - tech.nm("Mn_e") - line if side == "left" else x + tech.nm("Mn_e")
            riser = (x, min(box[1] for box in fold.lines[net]), x + line, max(box[3] for box in fold.lines[net]))
            if side == "right":
                x += line
            fold.risers[net] = rect("Metal3", riser)
            for index, box in enumerate(fold.lines[net]):
                reach = (riser[0], box[1], box[2], box[3]) if side == "left" else (box[0], box[1], riser[2], box[3])
                fold.lines[net][index] = rect("Metal2", reach)
                draw.via(cell, tech, "Metal2", "Metal3", (riser[0], box[1], riser[2], box[3]))

    fold.terminals = {net: ("Metal3", riser) for net, riser in fold.risers.items()}
    fold.terminals["B"] = ("Metal1", spines[0])
    if labels:
        draw.pins(cell, tech, fold.terminals)
    return fold


def from_netlist(path, cell_name, first, second, pattern=None, into=None, **options):
    """A new layout holding cell_name (or the cell into): instances first (A) and second (B) of
    the schematic netlist on the unit of first, with as many units as each device has fingers.
    A pattern of three rows, such as "ABBAAB/ABxAA/ABBAAB", draws the folded form."""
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
    draw_row = draw_folded if isinstance(pattern, str) and "/" in pattern else draw_ratio
    ratio = draw_row(cell, one.model, unit, one.length, one.fingers, other.fingers, pattern, **options)
    return layout, cell, ratio
