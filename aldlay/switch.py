"""Switch arrays: a wide sg13_hv device as stacked rows of multi-finger units under a Metal3 comb."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import draw, mos, netlist
from .tech import technology

# SG13G2 Process Specification, section 2.15 (Maximum Current Densities): JMAXM3 for lines
# wider than 0.3 um, IMAXCNT a contact and IMAXVIA1, IMAXVIA2 a via.
LINE_MA_PER_UM = {"Metal3": 2.0}
CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4}

# spacing kept between the same layer, or between two layers, of neighbouring rows
ROW_SPACING = [
    ("Activ", "Activ", "Act_b"), ("GatPoly", "GatPoly", "Gat_b"), ("Cont", "Cont", "Cnt_b"),
    ("Metal1", "Metal1", "M1_e"), ("Metal2", "Metal2", "Mn_e"), ("pSD", "pSD", "pSD_b"),
    ("NWell", "NWell", "NW_b"), ("ThickGateOx", "ThickGateOx", "TGO_e"),
    ("GatPoly", "Activ", "Gat_d"), ("Activ", "GatPoly", "Gat_d"),
    ("pSD", "Activ", "pSD_d"), ("Activ", "pSD", "pSD_d"),
]


@dataclass
class Switch:
    """A drawn array: its cell, the unit row and the figures that the wiring estimate needs (nm)."""

    cell: object
    model: str
    width: float
    length: float
    finger_width: float
    rows: int
    fingers: int
    pitch: int = 0
    strap_width: int = 0
    bar_height: int = 0
    straps: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    capacity: float = math.inf  # mA that the straps and cuts of either terminal carry
    terminals: dict = field(default_factory=dict)
    row: object = None


def check(tech, model, width, length, finger_width, rows, peak_current):
    """Raises ValueError for a parameter outside its limit; returns the fingers in each row."""
    mos.model_name(model)
    mos.whole("rows", rows)
    if not mos.number("peak current", peak_current, "mA") > 0:
        raise ValueError(f"peak current {peak_current!r} mA must be above 0")
    total = mos.on_grid(tech, "width", width)
    finger, gate = mos.unit_range(tech, model, "finger width", finger_width, "length", length)

    # every row is at least a finger high, which bounds a huge count before the width is judged by it
    mos.within_reach("rows", rows, rows * finger)
    if total < finger * rows:
        raise ValueError(f"width {width:g} um is under the minimum {finger * rows / 1000:g} um, "
                         f"one {finger_width:g} um finger in each of {rows} rows")
    if total % (finger * rows):
        raise ValueError(f"width {width:g} um is not a whole number of {finger_width:g} um fingers in each of {rows} rows")
    fingers = total // (finger * rows)

    # the fingers of a row set the array's width; the rows are held to the row pitch once it is drawn
    row = mos.FingerPlan(tech, model, finger, gate, fingers, "both")
    mos.within_reach("width", f"{width:g} um in {rows} rows", row.activ[2])
    return fingers


def _extent(cell, tech, name):
    box = cell.bbox(draw.layer_index(cell.layout(), tech, name))
    return None if box.empty() else box


def row_pitch(row, tech):
    """The least pitch at which copies of row can be stacked, by the spacings in ROW_SPACING."""
    pitch = 0
    for upper, lower, rule in ROW_SPACING:
        top, bottom = _extent(row, tech, upper), _extent(row, tech, lower)
        if top is None or bottom is None:
            continue
        pitch = max(pitch, top.top - bottom.bottom + tech.nm(rule))
    return tech.up(pitch)


def _count(cell, tech, name, boxes):
    """Cuts of layer name in cell that lie inside any of boxes."""
    cuts = db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), tech, name)))
    return cuts.inside(db.Region([db.Box(*box) for box in boxes])).count()


def draw_switch(cell, model, width, length, finger_width, rows, peak_current=15.0, labels=True, tech=None):
    """Draws the array into cell; sizes in um and peak_current in mA, which sizes the buses."""
    tech = tech or technology()
    fingers = check(tech, model, width, length, finger_width, rows, peak_current)
    rule = tech.nm
    layout = cell.layout()
    rect = lambda name, box: draw.rect(cell, tech, name, box)

    # one unit row, stacked
    row = layout.create_cell(f"{cell.name}_row")
    unit = mos.draw_mos(row, model, fingers * finger_width, length, fingers, "both", labels=False, tech=tech)
    pitch = row_pitch(row, tech)
    mos.within_reach("rows", rows, rows * pitch)
    for index in range(rows):
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans(0, index * pitch)))
    switch = Switch(cell, model, width, length, finger_width, rows, fingers, pitch, row=unit)

    # Metal3 straps over every source and drain column, joined by a bar above (drain) and below (source)
    spacing = rule("Mn_e")
    column_pitch = unit.columns[2] - unit.columns[1] if fingers > 1 else unit.columns[1] - unit.columns[0]
    strap = tech.down(column_pitch - spacing)
    if strap > rule("Mn_f_w"):
        strap = tech.down(column_pitch - rule("Mn_f"))
    strap -= strap % (2 * tech.grid)
    for terminal, count in (("D", len(unit.columns) // 2), ("S", (len(unit.columns) + 1) // 2)):
        carried = count * strap / 1000 * LINE_MA_PER_UM["Metal3"]
        switch.capacity = min(switch.capacity, carried)
        if peak_current > carried:
            raise ValueError(f"peak current {peak_current:g} mA is over the {carried:g} mA "
                             f"that the {count} Metal3 straps of {terminal} carry")
    half, half_strip = strap // 2, unit.strip_width // 2
    low, high = unit.strip[0], unit.strip[1] + (rows - 1) * pitch
    bar = tech.up(max(peak_current / LINE_MA_PER_UM["Metal3"] * 1000, strap))
    left, right = unit.columns[0] - half, unit.columns[-1] + half
    drain_bar = (left, high + rule("Mn_f"), right, high + rule("Mn_f") + bar)
    source_bar = (left, low - rule("Mn_f") - bar, right, low - rule("Mn_f"))
    switch.straps = {"D": [], "S": []}
    via_boxes = {"D": [], "S": []}
    for index, centre in enumerate(unit.columns):
        terminal = "D" if index % 2 else "S"
        for copy in range(rows):
            y = copy * pitch
            via_boxes[terminal].append(draw.via(cell, tech, "Metal2", "Metal3",
                                                (centre - half_strip, unit.strip[0] + y, centre + half_strip, unit.strip[1] + y)))
        if terminal == "D":
            box = (centre - half, low, centre + half, drain_bar[3])
        else:
            box = (centre - half, source_bar[1], centre + half, high)
        switch.straps[terminal].append(rect("Metal3", box))
    rect("Metal3", drain_bar)
    rect("Metal3", source_bar)
    switch.strap_width, switch.bar_height = strap, bar

    # peak current against the cut limits
    column_boxes = {"D": [], "S": []}
    for index, centre in enumerate(unit.columns):
        column_boxes["D" if index % 2 else "S"].append((centre - half_strip - rule("Cnt_c"), unit.strip[0] - rule("Cnt_c"),
                                                         centre + half_strip + rule("Cnt_c"), unit.strip[1] + rule("Cnt_c")))
    for terminal in ("D", "S"):
        counts = {"Cont": rows * _count(row, tech, "Cont", column_boxes[terminal]),
                  "Via1": rows * _count(row, tech, "Via1", column_boxes[terminal]),
                  "Via2": _count(cell, tech, "Via2", via_boxes[terminal])}
        switch.cuts[terminal] = counts
        for name, count in counts.items():
            switch.capacity = min(switch.capacity, count * CUT_MA[name])
            if count * CUT_MA[name] < peak_current:
                raise ValueError(f"peak current {peak_current:g} mA is over the {count * CUT_MA[name]:g} mA that the "
                                 f"{count} {name} cuts of {terminal} carry")

    # gate bus on Metal2 left of the rows, reached by the Metal1 gate bars
    bus = tech.up(max(rule("V1_a") + 2 * rule("V1_c1"), rule("Mn_a"), 1000))
    gate_right = tech.down(min(0, unit.columns[0] - half_strip) - spacing)
    gate_bus = draw.bounds(*[(gate_right - bus, b[1] + copy * pitch, gate_right, b[3] + copy * pitch)
                             for b in unit.gate_bars for copy in range(rows)])
    for copy in range(rows):
        for bar_box in unit.gate_bars:
            reach = (gate_bus[0], bar_box[1] + copy * pitch, bar_box[0], bar_box[3] + copy * pitch)
            rect("Metal1", reach)
            draw.via(cell, tech, "Metal1", "Metal2", (gate_bus[0], reach[1], gate_bus[2], reach[3]), endcap_axis="x")
    rect("Metal2", gate_bus)

    # body bus on Metal1 right of the rows, joining every row's tie
    tie = unit.terminals["B"][1]
    row_right = max(_extent(row, tech, "Metal1").right, tie[2])
    body_left = tech.up(row_right + rule("M1_e"))
    body_bus = (body_left, tie[1], body_left + bus, tie[3] + (rows - 1) * pitch)
    for copy in range(rows):
        rect("Metal1", (tie[2] - rule("M1_a"), tie[1] + copy * pitch, body_left, tie[3] + copy * pitch))
    rect("Metal1", body_bus)

    switch.terminals = {"D": ("Metal3", drain_bar), "S": ("Metal3", source_bar), "G": ("Metal2", gate_bus), "B": ("Metal1", body_bus)}
    if labels:
        draw.pins(cell, tech, switch.terminals)
    return switch


def peak_capacity(model, width, length, finger_width, rows, tech=None):
    """The largest peak current in mA that draw_switch accepts for these sizes. The straps and cuts
    do not depend on the peak current, so one drawing at a small current finds it."""
    layout = draw.new_layout()
    array = draw_switch(layout.create_cell("capacity"), model, width, length, finger_width, rows,
                        peak_current=1e-3, labels=False, tech=tech)
    return array.capacity


def from_netlist(path, cell_name, instance, rows, **options):
    """A new layout holding cell_name, with instance of the schematic netlist drawn as an array of rows."""
    found = netlist.device(path, cell_name, instance)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_name)
    finger_width = round(found.width / found.fingers, 6)
    switch = draw_switch(cell, found.model, found.width, found.length, finger_width, rows, **options)
    return layout, cell, switch
