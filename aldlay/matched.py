"""Rows of matched unit fingers for the common-centroid pair, the current mirror and their kin.

Every unit is one finger of a row with shared diffusion, and each row ends in a dummy gate on
either side. Each finger has its own gate contact, so the units of two devices can alternate in
any order in which two different devices meet only on a column that is on one net for both. A
unit written x is an inner dummy, which lets two devices that share no source or drain sit in
one row. Metal2 lines above the row collect the gates and lines below it the source and drain
columns, Metal3 risers at the row ends join lines of one net, and a P+ or N+ tie strip lies
beyond the gate lines."""

from dataclasses import dataclass, field
from fractions import Fraction

from . import draw, mos, netlist

DUMMY = "x"
ROLES = ("S", "D")


def _role_nets(roles):
    """roles as letter -> {"G", "D", "S"}; a (gate, drain) pair has its source on S."""
    nets = {}
    for letter, role in roles.items():
        gate, drain, *source = role
        nets[letter] = {"G": gate, "D": drain, "S": source[0] if source else "S"}
    return nets


def column_roles(sequence, roles=None):
    """For the units of sequence, (role, letter) of each column c0 to c(n+2), counting the dummies
    at both ends: role is "S" or "D" and letter the device whose source or drain the column is.

    roles maps each letter to its (gate, drain[, source]) nets and defaults to every device on one
    source. Two devices side by side must meet on a column that is on one net for both, and every
    such meeting on columns of one parity, which become the sources. An inner dummy x takes the
    net of its neighbour on each side. The column beyond an end dummy takes the other role of the
    unit next to that dummy, so no dummy has its source and drain on one net."""
    letters = [letter for letter in sequence if letter != DUMMY]
    nets = _role_nets(roles) if roles is not None else {letter: {"S": "S", "D": letter} for letter in set(letters)}
    units = len(sequence)
    if not letters or sequence[0] == DUMMY or sequence[-1] == DUMMY or DUMMY * 2 in sequence:
        raise ValueError(f"pattern {sequence} must begin and end with a device and hold no two dummies side by side")

    # parity of the source columns, from the meetings of two devices
    parities = {0, 1}
    for index in range(2, units + 1):
        first, second = sequence[index - 2], sequence[index - 1]
        if DUMMY in (first, second) or first == second:
            continue
        shared = {role for role in ROLES if nets[first][role] == nets[second][role]}
        if not shared:
            raise ValueError(f"pattern {sequence} puts {first} beside {second}, which share no source or drain; "
                             f"put a dummy {DUMMY} between them")
        parities &= {index % 2} if shared == {"S"} else {1 - index % 2} if shared == {"D"} else {0, 1}
        if not parities:
            raise ValueError(f"pattern {sequence} puts two devices on one drain column; two different "
                             f"units may meet only on every other column")
    source = 1 if 1 in parities else 0

    columns = []
    for column in range(1, units + 2):
        role = "S" if column % 2 == source else "D"
        left = sequence[column - 2] if column >= 2 else None
        right = sequence[column - 1] if column <= units else None
        owner = left if left not in (None, DUMMY) else right
        columns.append((role, owner))
    other = {"S": "D", "D": "S"}
    return [(other[columns[0][0]], columns[0][1])] + columns + [(other[columns[-1][0]], columns[-1][1])]


def longest_run(sequence):
    longest = run = 1
    for before, after in zip(sequence, sequence[1:]):
        run = run + 1 if before == after else 1
        longest = max(longest, run)
    return longest


def centroid_offset(row, first, second):
    """Distance between the mean positions of the units of first and of second, in unit pitches.
    The other units, inner dummies among them, hold their places but count for neither."""
    places = {letter: [index for index, unit in enumerate(row) if unit == letter] for letter in (first, second)}
    return abs(Fraction(sum(places[first]), len(places[first])) - Fraction(sum(places[second]), len(places[second])))


def refuse_off_centroid(tech, model, finger, gate, row, first, second, advice=None):
    """Raises ValueError when the centroids of first and second in row differ, with their distance in nm."""
    offset = centroid_offset(row, first, second)
    if offset:
        pitch = mos.FingerPlan(tech, model, finger, gate, 1, "top").pitch
        hint = f"{advice}; " if advice else ""
        raise ValueError(f"pattern {row} puts the centroids of {first} and {second} {float(offset * pitch):g} nm apart; "
                         f"{hint}to draw it anyway, pass common_centroid=False")


def shared_unit(path, cell_name, first, second):
    """Instances first and second of the schematic netlist and the unit width (um) of first, which
    second must share with its model and length."""
    one, other = netlist.device(path, cell_name, first), netlist.device(path, cell_name, second)
    unit = round(one.width / one.fingers, 6)
    if (other.model, other.length, round(other.width / other.fingers, 6)) != (one.model, one.length, unit):
        raise netlist.NetlistError(f"{first} and {second} in {path} do not share one unit")
    return one, other, unit


def column_owners(sequence):
    """The owner of each column of a row whose devices share one source: None for a source
    column, else the letter of the unit whose drain it is."""
    return [letter if role == "D" else None for role, letter in column_roles(sequence)]


def check(tech, model, unit_width, unit_length):
    """Raises ValueError for a unit outside its limits; returns finger width and length in nm."""
    mos.model_name(model)
    return mos.unit_range(tech, model, "unit width", unit_width, "unit length", unit_length)


def row_length(tech, model, finger, gate, units):
    """Length in nm of a row of units with its two dummies, before its risers and body verticals."""
    return mos.FingerPlan(tech, model, finger, gate, units + 2, "top").activ[2]


@dataclass
class Half:
    """One routed row in its own coordinates (nm): the row's Activ spans y 0 to the unit width."""

    plan: object
    sequence: str
    columns: list
    lines: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)
    activ: tuple = ()
    ties: list = field(default_factory=list)
    body: list = field(default_factory=list)
    source_line: tuple = ()
    centre: int = None


def draw_half(cell, tech, model, finger, gate, sequence, roles, gate_order, drain_order,
              left, right, joined=False, source_order=("S",), line_space=None, body_to_join=True):
    """Draws one row with its lines, risers, ties and implants into cell.

    roles maps a unit letter to its (gate net, drain net) or (gate net, drain net, source net);
    the source is S when not given. gate_order lists the gate lines from the outermost down to
    the row, drain_order the lines from the row down, and the source lines of source_order follow
    them, line_space apart (Mn.e when not given). left and right list the nets of the risers at
    each end, outermost first. A riser spans
    its net's lines. When joined, the risers and the body verticals run on down to the middle of
    the last line, where a copy of the half turned by 180 degrees meets them; otherwise a second
    tie is drawn below the last line. With body_to_join False the body verticals of a joined half
    stop at the dummy pads, for a caller that joins the bodies of its rows beside them."""
    rule = tech.nm
    nets = _role_nets(roles)
    columns = column_roles(sequence, roles)
    plan = mos.FingerPlan(tech, model, finger, gate, len(sequence) + 2, "top")
    rect = lambda name, box: draw.rect(cell, tech, name, box)
    half = Half(plan, sequence, columns)
    width = plan.strip_width
    line = tech.up(max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c1"), rule("V1_a") + 2 * rule("V1_c1")))
    line += line % (2 * tech.grid)
    space = rule("Mn_e")
    letters = [None] + list(sequence) + [None]

    # row: Activ, fingers with a contacted head each, column strips
    activ = plan.activ
    half.activ = rect("Activ", activ)
    contact_low, contact_high = plan.strap_contact["top"]
    poly_top = plan.strap_poly["top"][1]
    pads = []
    for index in range(len(letters)):
        x = plan.gate_left(index)
        rect("GatPoly", (x, -rule("Gat_c"), x + gate, poly_top))
        placed = draw.cuts(cell, tech, "Cont", (x + rule("Cnt_d"), contact_low, x + gate - rule("Cnt_d"), contact_high))
        pad = draw.least_area(tech, draw.grow(placed, rule("M1_c1")), "M1_d")
        pads.append(rect("Metal1", pad))
    for index in range(len(columns)):
        centre = plan.column(index)
        draw.cuts(cell, tech, "Cont", (centre - width // 2, rule("Cnt_c"), centre + width // 2, finger - rule("Cnt_c")))

    # Metal2 lines
    pad_top = max(pad[3] for pad in pads)
    y = pad_top + space
    gate_lines = {}
    for net in reversed(gate_order):
        gate_lines[net] = (y, y + line)
        y += line + space
    lines_top = y - space
    y = min(plan.strip[0], -rule("Gat_c")) - space
    lower_lines = {}
    for net in list(drain_order) + list(source_order):
        lower_lines[net] = (y - line, y)
        y -= line + (space if line_space is None else line_space)
    last = lower_lines[source_order[-1]]
    join = (last[0] + last[1]) // 2 if joined else None
    half.centre = join

    risers_left, risers_right = {}, {}
    x = activ[0] - space
    for net in reversed(left):
        risers_left[net] = (x - line, x)
        x -= line + space
    body_left = (x - line, x)
    x = activ[2] + space
    for net in reversed(right):
        risers_right[net] = (x, x + line)
        x += line + space
    body_right = (x, x + line)

    def span(net):
        if net in risers_left:
            return risers_left[net][0], activ[2]
        if net in risers_right:
            return activ[0], risers_right[net][1]
        return activ[0], activ[2]

    for net, (low, high) in list(gate_lines.items()) + list(lower_lines.items()):
        start, end = span(net)
        half.lines.setdefault(net, []).append(rect("Metal2", (start, low, end, high)))
    half.source_line = half.lines[source_order[-1]][-1]

    # gate stubs up to their lines, dummy pads out to the body verticals
    inner_dummies = []
    for index, letter in enumerate(letters):
        pad = pads[index]
        if letter is None:
            reach = (body_left[0], pad[1], pad[0], pad[3]) if index == 0 else (pad[2], pad[1], body_right[1], pad[3])
            rect("Metal1", reach)
            continue
        left = plan.gate_left(index) + tech.down((gate - width) // 2)
        if letter == DUMMY:
            inner_dummies.append((left, pad[1], left + width))
            continue
        low, high = gate_lines[nets[letter]["G"]]
        stub = (left, pad[1], left + width, high)
        rect("Metal1", stub)
        draw.via(cell, tech, "Metal1", "Metal2", (stub[0], low, stub[2], high))

    # column strips down to their lines
    for index, (role, letter) in enumerate(columns):
        centre = plan.column(index)
        low, high = lower_lines[nets[letter][role]]
        strip = (centre - width // 2, low, centre + width // 2, plan.strip[1])
        rect("Metal1", strip)
        draw.via(cell, tech, "Metal1", "Metal2", (strip[0], low, strip[2], high))

    # risers joining the lines of each net
    for risers in (risers_left, risers_right):
        for net, (x0, x1) in risers.items():
            spans = [(box[1], box[3]) for box in half.lines[net]]
            low = min(b[0] for b in spans) if join is None else min(join, min(b[0] for b in spans))
            high = max(b[1] for b in spans)
            half.risers[net] = rect("Metal3", (x0, low, x1, high))
            for y0, y1 in spans:
                draw.via(cell, tech, "Metal2", "Metal3", (x0, y0, x1, y1))

    # ties beyond the gate lines and, for a lone row, below the last line
    tie_height = rule("Cnt_a") + 2 * rule("Cnt_c")
    tie_bottom = lines_top + rule("M1_e")
    ties = [(body_left[0], tie_bottom, body_right[1], tie_bottom + tie_height)]
    if not joined:
        top = last[0] - rule("M1_e")
        ties.append((body_left[0], top - tie_height, body_right[1], top))
    metals = []
    for tie in ties:
        rect("Activ", tie)
        placed = draw.cuts(cell, tech, "Cont", draw.grow(tie, -rule("Cnt_c")))
        metals.append(rect("Metal1", (tie[0], placed[1] - rule("M1_c1"), tie[2], placed[3] + rule("M1_c1"))))
    half.ties = ties
    if join is None:
        low = min(metal[1] for metal in metals)
    else:
        low = join if body_to_join else min(pads[0][1], pads[-1][1])
    high = max(metal[3] for metal in metals)
    half.body = [rect("Metal1", (body_left[0], low, body_left[1], high)),
                 rect("Metal1", (body_right[0], low, body_right[1], high))]

    # inner dummy gates go up to the tie on Metal1, under the Metal2 gate lines
    for left, bottom, right in inner_dummies:
        rect("Metal1", (left, bottom, right, metals[0][3]))

    # implants, well and thick oxide
    if mos.MODELS[model] == "nmos":
        for tie in ties:
            rect("pSD", draw.grow(tie, rule("pSD_c1")))
    else:
        rect("pSD", draw.grow(activ, max(rule("pSD_c"), rule("pSD_i1") - plan.outer), rule("pSD_i1")))
    everything = draw.bounds(activ, *ties, (activ[0], activ[1], activ[2], poly_top))
    if join is not None:
        everything = draw.bounds(everything, (everything[0], join, everything[2], join))
    if mos.MODELS[model] == "pmos":
        rect("NWell", draw.grow(everything, max(rule("NW_c1"), rule("NW_e1"))))
    rect("ThickGateOx", draw.grow(everything, max(rule("TGO_a"), rule("TGO_c"))))
    return half
