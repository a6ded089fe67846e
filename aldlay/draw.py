"""Drawing helpers: rectangles, cut arrays, via stacks and pins, all in nm."""

from pathlib import Path

import klayout.db as db

from .tech import DBU

LARGEST_COORDINATE = 2 ** 31 - 1  # KLayout's coordinates are 32-bit database units
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}

# cut rules by kit name: size, space, space in a large array, rows and columns above which it holds
CUTS = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", 4),
    "Via1": ("V1_a", "V1_b", "V1_b1", 3),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", 3),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", 3),
}

# Enclosure of a via by the metal below and the metal above, side and endcap. The kit's table has
# no Mn_c1, so the equal Vn_c1 (0.05 um) stands for the endcap of the metal above.
VIA_ENCLOSURE = {
    "Via1": (("V1_c", "V1_c1"), ("Mn_c", "Vn_c1")),
    "Via2": (("Vn_c", "Vn_c1"), ("Mn_c", "Vn_c1")),
    "Via3": (("Vn_c", "Vn_c1"), ("Mn_c", "Vn_c1")),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def target(cell_name, into=None):
    """The layout and cell to draw into: into and its layout, or a new layout holding cell_name."""
    if into is not None:
        return into.layout(), into
    layout = new_layout()
    return layout, layout.create_cell(cell_name)


def layer_index(layout, tech, name, purpose="drawing"):
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def rect(cell, tech, name, box, purpose="drawing"):
    """Adds box (left, bottom, right, top) in nm on the kit layer name and returns it."""
    left, bottom, right, top = box
    if right <= left or top <= bottom:
        raise ValueError(f"empty {name} box {box}")
    cell.shapes(layer_index(cell.layout(), tech, name, purpose)).insert(db.Box(left, bottom, right, top))
    return box


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def bounds(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def least_area(tech, box, rule):
    """box, grown along its longer side until it meets the area rule (M1.d, Mn.d)."""
    need = tech.rule(rule) * 1e6
    width, height = box[2] - box[0], box[3] - box[1]
    if width * height >= need:
        return box
    if width >= height:
        extra = tech.up(max(0, need / height - width) / 2)
        return (box[0] - extra, box[1], box[2] + extra, box[3])
    extra = tech.up(max(0, need / width - height) / 2)
    return (box[0], box[1] - extra, box[2], box[3] + extra)


def _fit(length, size, space):
    return max(0, (length + space) // (size + space))


def _start(tech, low, high, count, size, space):
    """First cut position of count cuts centred on the grid in [low, high], or None when they don't fit."""
    span = count * size + (count - 1) * space
    first = tech.down(low + (high - low - span) // 2)
    if first < low:
        first = tech.up(low)
    return first if count and first + span <= high else None


def cut_pitch(tech, cut):
    """Step in nm between neighbouring cuts of a row, as cut_layout places them."""
    size_rule, space_rule, _, _ = CUTS[cut]
    return tech.nm(size_rule) + tech.nm(space_rule)


def cut_layout(tech, cut, box):
    """Positions of the cuts that fit in box (already shrunk by the enclosure), on the grid."""
    size_rule, space_rule, array_rule, limit = CUTS[cut]
    size, space = tech.nm(size_rule), tech.nm(space_rule)
    step = cut_pitch(tech, cut)
    width, height = box[2] - box[0], box[3] - box[1]
    columns, rows = _fit(width, size, space), _fit(height, size, space)
    row_space = space
    if columns > limit and rows > limit:
        # Only one direction needs the wider space of a large array, so the rows take it.
        row_space = tech.nm(array_rule)
        rows = _fit(height, size, row_space)
    left, bottom = _start(tech, box[0], box[2], columns, size, space), _start(tech, box[1], box[3], rows, size, row_space)
    if left is None and columns:
        columns -= 1
        left = _start(tech, box[0], box[2], columns, size, space)
    if bottom is None and rows:
        rows -= 1
        bottom = _start(tech, box[1], box[3], rows, size, row_space)
    if left is None or bottom is None:
        return []
    return [(left + i * step, bottom + j * (size + row_space), left + i * step + size, bottom + j * (size + row_space) + size)
            for i in range(columns) for j in range(rows)]


def cuts(cell, tech, cut, box):
    """Draws every cut that fits inside box and returns their bounding box. Raises when none fits."""
    places = cut_layout(tech, cut, box)
    if not places:
        raise ValueError(f"no {cut} fits in {box}")
    for place in places:
        rect(cell, tech, cut, place)
    return bounds(*places)


def via(cell, tech, lower, upper, box, endcap_axis="y"):
    """Vias between two adjacent metals inside box, with both metals drawn to enclose them.

    The metals take the endcap enclosure along endcap_axis and the side enclosure across it."""
    cut = VIAS[(lower, upper)]
    below, above = VIA_ENCLOSURE[cut]
    side = max(tech.nm(below[0]), tech.nm(above[0]))
    endcap = max(tech.nm(below[1]), tech.nm(above[1]))
    dx, dy = (side, endcap) if endcap_axis == "y" else (endcap, side)
    placed = cuts(cell, tech, cut, grow(box, -dx, -dy))
    metal = grow(placed, dx, dy)
    rect(cell, tech, lower, metal)
    rect(cell, tech, upper, metal)
    return metal


def via_stack(cell, tech, box, bottom="Metal1", top="Metal3"):
    """A stack of vias from bottom to top metal within box; returns the box each metal covers."""
    start, end = METALS.index(bottom), METALS.index(top)
    if end <= start:
        raise ValueError(f"a via stack needs a top metal above {bottom}, not {top}")
    covered = box
    for lower, upper in zip(METALS[start:end], METALS[start + 1:end + 1]):
        covered = bounds(covered, via(cell, tech, lower, upper, box))
    return covered


def pin(cell, tech, metal, box, name):
    """A pin shape and its label on metal, for LVS and for the benches that probe the net."""
    rect(cell, tech, metal, box)
    rect(cell, tech, metal, box, "pin")
    label = db.Text(name, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    cell.shapes(layer_index(cell.layout(), tech, metal, "text")).insert(label)


def pins(cell, tech, terminals):
    """A pin for every terminal of a primitive: {name: (metal, box)}."""
    for name, (metal, box) in terminals.items():
        pin(cell, tech, metal, box, name)


def write(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
