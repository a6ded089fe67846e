"""Guard rings: a P+ substrate ring or an N-well ring, closed on all four sides around a box."""

from dataclasses import dataclass, field

from . import draw, mos
from .tech import nm, technology

KINDS = {"p": "P+ substrate ring", "nwell": "N-well ring"}
NETS = {"p": "VSS", "nwell": "VDD"}
PITCH = 0.36  # um, contact pitch along a side

# The ring check holds every tie to this longest stretch without a contact, whatever its pitch.
CONTACT_GAP_UM = 1.0

# Least space from what a ring encloses to the ring's Activ, as sums of kit rules. An unknown box
# may hold any layer at its edge, so the ring keeps the widest of them: a thick-oxide NFET gate
# for the P+ ring's pSD, and an NWell on another net for the N-well ring. Around a ring of our
# own only that ring's layers count.
CLEARANCE = {
    ("p", None): [("Act_b",), ("TGO_b",), ("NW_f",), ("M1_e",), ("pSD_c1", "pSD_d"), ("pSD_c1", "pSD_b"), ("pSD_c1", "pSD_j1")],
    ("nwell", None): [("Act_b",), ("TGO_b",), ("M1_e",), ("NW_e", "NW_d1"), ("NW_e", "NW_f1"), ("NW_e", "NW_b1")],
    ("p", "p"): [("Act_b",), ("M1_e",), ("pSD_c1", "pSD_b", "pSD_c1")],
    ("p", "nwell"): [("Act_b",), ("M1_e",), ("NW_e", "NW_f"), ("pSD_c1", "pSD_d1")],
    ("nwell", "p"): [("Act_b",), ("M1_e",), ("NW_e", "NW_f"), ("pSD_c1", "pSD_d1")],
    ("nwell", "nwell"): [("Act_b",), ("M1_e",), ("NW_e", "NW_b1", "NW_e")],
}


@dataclass
class Ring:
    """A drawn ring. Boxes are in nm: outer and inner edges of its Activ, and its labelled Metal1."""

    cell: object
    kind: str
    net: str
    outer: tuple
    inner: tuple
    width: int
    pitch: int
    space: int
    contacts: int = 0
    pin: tuple = ()
    sides: dict = field(default_factory=dict)


def least_space(tech, kind, inside=None):
    """Least space in nm from the enclosed box, or from the Activ of an enclosed ring of kind inside."""
    return tech.up(max(sum(tech.nm(rule) for rule in rules) for rules in CLEARANCE[(kind, inside)]))


def rows_across(tech, width):
    """Contact rows that fit across a ring of width nm, with their offset from its outer edge."""
    contact, spacing = tech.nm("Cnt_a"), tech.nm("Cnt_b")
    rows = (width - 2 * tech.nm("Cnt_c") + spacing) // (contact + spacing)
    span = rows * contact + (rows - 1) * spacing
    return rows, tech.down((width - span) // 2), span


def check_pitch(tech, pitch):
    """The contact pitch of pitch um along a side in nm; raises ValueError outside its limits."""
    pitch_nm = mos.on_grid(tech, "contact pitch", pitch)
    contact = tech.nm("Cnt_a")

    # The run of a side ends up to Cnt.b plus half a pitch from the corner block, and the ring
    # check takes a gap over the pitch for a missing contact, so the pitch is at least 2 Cnt.b.
    closest = max(contact + tech.nm("Cnt_b"), 2 * tech.nm("Cnt_b"))
    farthest = contact + nm(CONTACT_GAP_UM)
    if pitch_nm < closest:
        raise ValueError(f"contact pitch {pitch:g} um is under the minimum {closest / 1000:g} um")
    if pitch_nm > farthest:
        raise ValueError(f"contact pitch {pitch:g} um leaves gaps over the ring check's {CONTACT_GAP_UM:g} um "
                         f"(largest pitch {farthest / 1000:g} um)")
    return pitch_nm


def check(tech, kind, width, pitch, space, inside=None):
    """Raises ValueError for a parameter outside its limit; returns width, pitch and space in nm."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is unknown; aldlay draws {', '.join(KINDS)}")
    width_nm = mos.on_grid(tech, "ring width", width)
    contact = tech.nm("Cnt_a")

    narrowest = max(tech.nm("Act_a"), contact + 2 * tech.nm("Cnt_c"),
                    tech.nm("pSD_a") - 2 * tech.nm("pSD_c1") if kind == "p" else tech.nm("NW_a") - 2 * tech.nm("NW_e"))
    # Up to four rows across keep the contacts out of a large array, which would need Cnt.b1.
    most = int(tech.rule("Cnt_b1_nr"))
    widest = 2 * tech.nm("Cnt_c") + most * contact + (most - 1) * tech.nm("Cnt_b")
    if width_nm < narrowest:
        raise ValueError(f"ring width {width:g} um is under the minimum {narrowest / 1000:g} um")
    if width_nm > widest:
        raise ValueError(f"ring width {width:g} um is over the {widest / 1000:g} um that holds {most} contact rows")
    pitch_nm = check_pitch(tech, pitch)

    least = least_space(tech, kind, inside)
    if space is None:
        return width_nm, pitch_nm, least
    space_nm = mos.on_grid(tech, "space", space)
    if space_nm < least:
        raise ValueError(f"space {space:g} um is under the {least / 1000:g} um that a {KINDS[kind]} keeps "
                         f"from {'any enclosed layer' if inside is None else 'an enclosed ' + KINDS[inside]}")
    return width_nm, pitch_nm, space_nm


def _enclosed(tech, around):
    """The box in nm that around stands for, and the kind of ring it is, if it is one."""
    if isinstance(around, Ring):
        return around.outer, around.kind
    try:
        edges = [around.left, around.bottom, around.right, around.top]
    except AttributeError:
        edges = list(around)
    if len(edges) != 4:
        raise ValueError(f"the enclosed box {around!r} needs left, bottom, right and top")
    for value in edges:
        mos.within_grid("around", around, mos.number("enclosed box edge", value))
    box = tuple(mos.on_grid(tech, "enclosed box edge", value) for value in edges)
    if box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"the enclosed box {around!r} is empty")
    return box, None


def _sides(outer, inner):
    """Bottom and top run the full length, so they hold the corners; left and right fit between."""
    return {
        "bottom": (outer[0], outer[1], outer[2], inner[1]),
        "top": (outer[0], inner[3], outer[2], outer[3]),
        "left": (outer[0], inner[1], inner[0], inner[3]),
        "right": (inner[2], inner[1], outer[2], inner[3]),
    }


def _run(tech, low, high, pitch):
    """Contact positions at pitch, centred in [low, high]."""
    contact = tech.nm("Cnt_a")
    if high - low < contact:
        return []
    count = (high - low - contact) // pitch + 1
    start = low + tech.down((high - low - contact - (count - 1) * pitch) // 2)
    return [start + index * pitch for index in range(count)]


def _contacts(tech, name, side, width, pitch):
    """Contact boxes of one side: a square block at each corner that the side holds, then a run."""
    rows, offset, span = rows_across(tech, width)
    contact, spacing = tech.nm("Cnt_a"), tech.nm("Cnt_b")
    along_x = name in ("bottom", "top")
    low, high = (side[0], side[2]) if along_x else (side[1], side[3])
    across = side[1] if along_x else side[0]
    steps = [offset + row * (contact + spacing) for row in range(rows)]

    places = []
    if along_x:
        places += [low + step for step in steps] + [high - width + step for step in steps]
        places += _run(tech, low + offset + span + spacing, high - width + offset - spacing, pitch)
    else:
        places += _run(tech, low - width + offset + span + spacing, high + offset - spacing, pitch)
    boxes = []
    for place in places:
        for step in steps:
            x, y = (place, across + step) if along_x else (across + step, place)
            boxes.append((x, y, x + contact, y + contact))
    return boxes


def draw_ring(cell, kind, around, space=None, width=0.5, pitch=PITCH, net=None, label=True, tech=None):
    """Draws a ring of kind "p" or "nwell" around a box in um (left, bottom, right, top), a DBox,
    or a Ring drawn before. space is from the box, or that ring's Activ, to this ring's Activ (um)."""
    tech = tech or technology()
    box, inside = _enclosed(tech, around)
    width_nm, pitch_nm, space_nm = check(tech, kind, width, pitch, space, inside)
    net = NETS[kind] if net is None else net
    if not isinstance(net, str) or not net.strip():
        raise ValueError(f"net {net!r} must be a name for the ring's pin")

    inner = draw.grow(box, space_nm)
    outer = draw.grow(inner, width_nm)
    span = max(box[2] - box[0], box[3] - box[1])
    mos.within_reach("enclosed box", around, span + 2 * (least_space(tech, kind, inside) + width_nm))
    if space is not None:
        mos.within_reach("space", f"{space:g} um", span + 2 * (space_nm + width_nm))

    # A small box far from the origin passes the checks above, but KLayout raises a TypeError
    # for a coordinate past its 32-bit range, and the implant reaches beyond the ring.
    farthest = max(abs(edge) for edge in draw.grow(outer, max(tech.nm("pSD_c1"), tech.nm("NW_e"))))
    if farthest > draw.LARGEST_COORDINATE:
        raise ValueError(f"around puts an edge of the ring {farthest / 1000:.3f} um from the origin, past the "
                         f"{draw.LARGEST_COORDINATE / 1000:.3f} um that a KLayout coordinate reaches")

    ring = Ring(cell, kind, net, outer, inner, width_nm, pitch_nm, space_nm, sides=_sides(outer, inner))
    implant, enclosure = ("pSD", tech.nm("pSD_c1")) if kind == "p" else ("NWell", tech.nm("NW_e"))
    for name, side in ring.sides.items():
        draw.rect(cell, tech, "Activ", side)
        draw.rect(cell, tech, implant, draw.grow(side, enclosure))
        draw.rect(cell, tech, "Metal1", side)
        for place in _contacts(tech, name, side, width_nm, pitch_nm):
            draw.rect(cell, tech, "Cont", place)
            ring.contacts += 1

    ring.pin = ring.sides["bottom"]
    if label:
        draw.pin(cell, tech, "Metal1", ring.pin, net)
    return ring


def join(ring, box, spread=5.0, tech=None):
    """Metal1 straps from box (nm), inside the ring, straight to the ring's nearest side.

    Each strap stays under the wide-line width of M1.e, so the box keeps the plain M1.b space to
    its neighbours. Straps are placed at both ends of the box and at most spread um apart."""
    tech = tech or technology()
    if not mos.grid_number("spread", spread) > 0:
        raise ValueError(f"spread {spread!r} um must be above 0")
    inner = ring.inner
    if not (inner[0] <= box[0] and box[2] <= inner[2] and inner[1] <= box[1] and box[3] <= inner[3]):
        raise ValueError(f"box {box} is not inside the ring's opening {inner}")
    reach = {"bottom": box[1] - inner[1], "top": inner[3] - box[3], "left": box[0] - inner[0], "right": inner[2] - box[2]}
    side = min(reach, key=lambda name: (reach[name], name))
    along_x = side in ("bottom", "top")
    low, high = (box[0], box[2]) if along_x else (box[1], box[3])
    strap = min(high - low, tech.nm("M1_e_w") - tech.grid)
    slack = high - low - strap
    steps = -(-slack // nm(spread))
    starts = [low + tech.down(slack * index // max(steps, 1)) for index in range(steps + 1)]

    straps = []
    for start in starts:
        if along_x:
            span = (inner[1], box[3]) if side == "bottom" else (box[1], inner[3])
            straps.append(draw.rect(ring.cell, tech, "Metal1", (start, span[0], start + strap, span[1])))
        else:
            span = (inner[0], box[2]) if side == "left" else (box[0], inner[2])
            straps.append(draw.rect(ring.cell, tech, "Metal1", (span[0], start, span[1], start + strap)))
    return straps


def body_ring(cell, device, net="VSS", **options):
    """A ring of the device's body type around everything in cell, joined to its body tie.

    An NMOS gets a P+ ring and a PMOS an N-well ring; options go to draw_ring."""
    kind = "p" if device.polarity == "nmos" else "nwell"
    guard = draw_ring(cell, kind, cell.dbbox(), net=net, **options)
    join(guard, device.terminals["B"][1])
    return guard
