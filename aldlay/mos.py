"""Multi-finger sg13_hv MOS with shared diffusion, gate straps and its own body tie."""

import math
import numbers
from dataclasses import dataclass, field

from . import draw, netlist
from .tech import DBU, nm, technology

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
STRAPS = ("top", "bottom", "both")

# No primitive is drawn longer or taller than this, which keeps every coordinate far inside
# KLayout's range and a mistyped size from drawing for minutes.
LARGEST_UM = 1000

# Past 2**53 nm a float no longer holds every grid point, and near 1e305 um the value overflows on
# its way to the grid. A value that large is refused by name before any other check trips on it.
GRID_LIMIT_NM = 2 ** 53


@dataclass
class Mos:
    """A drawn device: its cell and, for each terminal, the metal and box (nm) that a router may reach."""

    cell: object
    model: str
    width: float
    length: float
    fingers: int
    straps: str
    terminals: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    strip: tuple = ()
    strip_width: int = 0
    gate_bars: list = field(default_factory=list)

    @property
    def polarity(self):
        return MODELS[self.model]


def number(name, value, unit="um"):
    """value as a float, or ValueError for a string, a bool, NaN or an infinity"""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} must be a finite number in {unit}")
    return float(value)


def within_grid(name, shown, value_um):
    """Refuses a finite value in um too large to put on the grid."""
    if abs(value_um) / DBU > GRID_LIMIT_NM:
        raise ValueError(f"{name} {shown} lies far outside the largest {LARGEST_UM} um that aldlay draws")


def grid_number(name, value):
    """value as a float in um that nm() can put on the grid, or ValueError naming it"""
    value = number(name, value)
    within_grid(name, f"{value:g} um", value)
    return value


def model_name(model):
    if not isinstance(model, str) or model not in MODELS:
        raise ValueError(f"device type {model!r} is unknown; aldlay draws {', '.join(MODELS)}")
    return model


def within_reach(name, value, extent_nm):
    """Refuses a parameter value that makes a drawing longer or taller than LARGEST_UM."""
    if extent_nm > nm(LARGEST_UM):
        raise ValueError(f"{name} {value} gives a drawing {extent_nm / 1000:.10g} um across, "
                         f"over the largest {LARGEST_UM} um that aldlay draws")


def on_grid(tech, name, value_um):
    value_um = grid_number(name, value_um)
    if abs(value_um / (tech.grid * 1e-3) - round(value_um / (tech.grid * 1e-3))) > 1e-6:
        raise ValueError(f"{name} {value_um:g} um is off the {tech.grid} nm grid")
    return nm(value_um)


def whole(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ValueError(f"{name} {value!r} must be a whole number of at least {least}")
    return int(value)


def kit_range(tech, model):
    """(least, widest) finger width and (shortest, longest) length in nm: one contact row across
    the finger, Gat.a3 or Gat.a4, and the kit's model range (its device table)."""
    width = (max(minimum_finger_width(tech), nm(tech.device_range(model, "minW"))), nm(tech.device_range(model, "maxW")))
    length = (minimum_length(tech, model), nm(tech.device_range(model, "maxL")))
    return width, length


def unit_range(tech, model, width_name, width_um, length_name, length_um):
    """Finger width and length in nm, held to the grid, one contact row and the kit's model range."""
    finger = on_grid(tech, width_name, width_um)
    gate = on_grid(tech, length_name, length_um)
    (least, widest), (shortest, longest) = kit_range(tech, model)
    if finger < least:
        raise ValueError(f"{width_name} {width_um:g} um is under the minimum {least / 1000:g} um")
    if finger > widest:
        raise ValueError(f"{width_name} {width_um:g} um is over the {widest / 1000:g} um of the kit's model range")
    check_length(model, length_name, length_um, gate, shortest, longest)
    return finger, gate


def check_length(model, name, value, gate, shortest, longest):
    if gate < shortest:
        raise ValueError(f"{name} {value:g} um is under the minimum {shortest / 1000:g} um for {model}")
    if gate > longest:
        raise ValueError(f"{name} {value:g} um is over the {longest / 1000:g} um of the kit's model range")


def minimum_finger_width(tech):
    """One contact row with its Activ enclosure (Cnt.a, Cnt.c), and never under Act.a."""
    return max(tech.nm("Act_a"), tech.nm("Cnt_a") + 2 * tech.nm("Cnt_c"))


def minimum_length(tech, model):
    """Gat.a3 for the 3.3 V NFET and Gat.a4 for the 3.3 V PFET (SG13G2 layout rules, section 5.8)."""
    return tech.nm("Gat_a3" if MODELS[model] == "nmos" else "Gat_a4")


def check(tech, model, width, length, fingers, straps, bus_width=0.5):
    """Raises ValueError for a parameter outside its limit; returns finger width, length and bus width in nm."""
    model_name(model)
    if not isinstance(straps, str) or straps not in STRAPS:
        raise ValueError(f"strap ends {straps!r} must be one of {', '.join(STRAPS)}")
    whole("fingers", fingers)
    total = on_grid(tech, "width", width)
    gate = on_grid(tech, "length", length)
    bus = tech.up(nm(grid_number("bus width", bus_width)))
    (least, _), (shortest, longest) = kit_range(tech, model)
    check_length(model, "length", length, gate, shortest, longest)

    # the fingers set the length of the row, so a huge count is refused before the width is judged by it
    within_reach("fingers", fingers, FingerPlan(tech, model, least, gate, fingers, straps).activ[2])
    widest, reason = widest_finger(tech, model, straps)
    units = f"{fingers} finger{'s' * (fingers > 1)}"
    if total < fingers * least:
        raise ValueError(f"width {width:g} um is under the minimum {fingers * least / 1000:g} um "
                         f"for {units} ({least / 1000:g} um a finger)")
    if total > fingers * widest:
        raise ValueError(f"width {width:g} um is over the maximum {fingers * widest / 1000:g} um "
                         f"for {units} ({widest / 1000:g} um a finger, {reason})")
    if total % fingers or (total // fingers) % tech.grid:
        raise ValueError(f"width {width:g} um in {fingers} fingers gives a finger width off the {tech.grid} nm grid")
    if bus < tech.nm("Mn_a"):
        raise ValueError(f"bus width {bus_width:g} um is under the Metal2 minimum {tech.nm('Mn_a') / 1000:g} um")

    # the two buses set most of the height
    within_reach("bus width", f"{bus_width:g} um", 2 * bus + total // fingers)
    return total // fingers, gate, bus


class FingerPlan:
    """Where draw_mos puts each part of a row of fingers, in nm.

    The finger Activ spans y 0 to the finger width and x grows with the fingers. The matched rows
    use the same plan, so their contacts, strips, gate heads and tie follow the same rules. space
    sets the diffusion between two gates when it holds no contact column, as in a series stack."""

    def __init__(self, tech, model, finger, gate, fingers, straps, space=None):
        self.tech, self.gate = tech, gate
        rule = tech.nm
        self.contact = rule("Cnt_a")
        self.inner = 2 * rule("Cnt_f") + self.contact if space is None else space
        self.outer = rule("Cnt_c") + self.contact + rule("Cnt_f")
        self.pitch = gate + self.inner
        self.activ = (0, 0, 2 * self.outer + fingers * gate + (fingers - 1) * self.inner, finger)
        self.strip_width = tech.up(max(rule("M1_a"), rule("V1_a") + 2 * rule("V1_c"), rule("Mn_a")))
        self.endcap = max(rule("M1_c1"), rule("V1_c1"), rule("Vn_c1"))

        # source and drain strips
        low, high = rule("Cnt_c") - rule("M1_c1"), finger - rule("Cnt_c") + rule("M1_c1")
        shortest = max(rule("V1_a") + 2 * self.endcap, tech.up(tech.rule("M1_d") * 1e6 / self.strip_width))
        if high - low < shortest:
            middle = finger // 2
            low, high = middle - tech.up(shortest // 2 + 1), middle + tech.up(shortest // 2 + 1)
        self.strip = (low, high)

        # gate straps: contact row, poly and Metal1 bar
        self.straps_at = {"top": ("top",), "bottom": ("bottom",), "both": ("top", "bottom")}[straps]
        bar_enclosure = rule("M1_c1")
        offset = max(high + rule("M1_b") + bar_enclosure - finger, rule("Cnt_e"), rule("Gat_d") + rule("Cnt_d"))
        below = min(low - rule("M1_b") - bar_enclosure, -rule("Cnt_e"), -rule("Gat_d") - rule("Cnt_d"))
        self.strap_contact = {"top": (finger + offset, finger + offset + self.contact), "bottom": (below - self.contact, below)}
        self.strap_poly = {side: (lo - rule("Cnt_d"), hi + rule("Cnt_d")) for side, (lo, hi) in self.strap_contact.items()}
        self.strap_bar = {side: (lo - bar_enclosure, hi + bar_enclosure) for side, (lo, hi) in self.strap_contact.items()}

        # body tie below everything, its Activ top at tie_top
        limits = [low - rule("M1_b") - rule("M1_c1") + rule("Cnt_c")]
        if "bottom" in self.straps_at:
            limits += [self.strap_bar["bottom"][0] - rule("M1_b") - rule("M1_c1") + rule("Cnt_c"),
                       self.strap_poly["bottom"][0] - rule("Gat_d")]
        if MODELS[model] == "nmos":
            limits += [-rule("pSD_j1") - rule("pSD_c1"), -rule("pSD_d") - rule("pSD_c1")]
        else:
            implant = -rule("pSD_i1")
            limits += [implant - rule("pSD_d1"), implant - rule("Cnt_g1") + rule("Cnt_c")]
        self.tie_top = tech.down(min(limits))
        self.tie = (self.activ[0], self.tie_top - self.contact - 2 * rule("Cnt_c"), self.activ[2], self.tie_top)

    def column(self, index):
        """x centre of source/drain column index (0 to fingers)"""
        if index == 0:
            return self.tech.nm("Cnt_c") + self.contact // 2
        return self.outer + index * self.gate + (index - 1) * self.inner + self.inner // 2

    def gate_left(self, index):
        return self.outer + index * self.pitch


def maximum_finger_width(tech, model, straps):
    """The tie sits below the fingers, so LU.a or LU.b (section 7.2.2) bounds the finger width.
    The kit's model range is tighter today (10 um), and check takes the smaller of the two."""
    rule = "LU_b" if MODELS[model] == "nmos" else "LU_a"
    probe = FingerPlan(tech, model, minimum_finger_width(tech) * 4, minimum_length(tech, model), 1, straps)
    return tech.down(tech.nm(rule) + probe.tie_top)


def widest_finger(tech, model, straps):
    """The widest finger in nm and what sets it: the kit's model range or the tie's LU reach."""
    kit_widest = kit_range(tech, model)[0][1]
    widest = min(kit_widest, maximum_finger_width(tech, model, straps))
    return widest, "the kit's model range" if widest == kit_widest else "LU.a or LU.b from the tie"


def draw_gates(cell, tech, plan, count):
    """The row's Activ, count gates and their straps; returns the gate boxes and the strap bars."""
    rule = tech.nm
    finger = plan.activ[3]
    rect = lambda name, box: draw.rect(cell, tech, name, box)
    rect("Activ", plan.activ)
    low = plan.strap_poly["bottom"][0] if "bottom" in plan.straps_at else -rule("Gat_c")
    high = plan.strap_poly["top"][1] if "top" in plan.straps_at else finger + rule("Gat_c")
    gates = []
    for index in range(count):
        left = plan.gate_left(index)
        gates.append((left, 0, left + plan.gate, finger))
        rect("GatPoly", (left, low, left + plan.gate, high))

    # gate straps
    bars = []
    for side in plan.straps_at:
        poly = (gates[0][0], plan.strap_poly[side][0], gates[-1][2], plan.strap_poly[side][1])
        rect("GatPoly", poly)
        placed = draw.cuts(cell, tech, "Cont", draw.grow(poly, -rule("Cnt_d")))
        bars.append(rect("Metal1", draw.least_area(tech, draw.grow(placed, rule("M1_c1")), "M1_d")))
    return gates, bars


def buses(tech, plan, bars, bus):
    """The Metal2 drain bus above the row and source bus below it, clear of the strap bars."""
    spacing = tech.nm("Mn_e")
    finger = plan.activ[3]
    top_of_strips = max([plan.strip[1]] + [bar[3] for bar in bars if bar[3] > finger])
    bottom_of_strips = min([plan.strip[0]] + [bar[1] for bar in bars if bar[1] < 0])
    drain_bus = (plan.activ[0], top_of_strips + spacing, plan.activ[2], top_of_strips + spacing + bus)
    source_bus = (plan.activ[0], bottom_of_strips - spacing - bus, plan.activ[2], bottom_of_strips - spacing)
    return drain_bus, source_bus


def draw_body(cell, tech, plan, polarity):
    """The body tie below the row, the implants, the PMOS well and the thick oxide; returns the tie's metal."""
    rule = tech.nm
    rect = lambda name, box: draw.rect(cell, tech, name, box)
    tie = plan.tie
    rect("Activ", tie)
    placed = draw.cuts(cell, tech, "Cont", draw.grow(tie, -rule("Cnt_c")))
    tie_metal = rect("Metal1", draw.grow(placed, rule("M1_c1")))

    # implants, wells and thick oxide
    if polarity == "nmos":
        rect("pSD", draw.grow(tie, rule("pSD_c1")))
    else:
        rect("pSD", draw.grow(plan.activ, max(rule("pSD_c"), rule("pSD_i1") - plan.outer), rule("pSD_i1")))
        rect("NWell", draw.grow(draw.bounds(plan.activ, tie), max(rule("NW_c1"), rule("NW_e1"))))
    first, last = plan.gate_left(0), plan.activ[2] - plan.gate_left(0)
    everything = draw.bounds(plan.activ, tie, *[(first, plan.strap_poly[side][0], last, plan.strap_poly[side][1])
                                               for side in plan.straps_at])
    rect("ThickGateOx", draw.grow(everything, max(rule("TGO_a"), rule("TGO_c"))))
    return tie_metal


def draw_mos(cell, model, width, length, fingers=1, straps="both", bus_width=0.5, labels=True, tech=None):
    """Draws the device into cell. width and length in um; bus_width is each Metal2 bus's height."""
    tech = tech or technology()
    finger, gate, bus = check(tech, model, width, length, fingers, straps, bus_width)
    plan = FingerPlan(tech, model, finger, gate, fingers, straps)
    rule = tech.nm
    device = Mos(cell, model, width, length, fingers, straps)
    rect = lambda name, box: draw.rect(cell, tech, name, box)

    device.gates, bars = draw_gates(cell, tech, plan, fingers)
    drain_bus, source_bus = buses(tech, plan, bars, bus)

    # source and drain columns: contacts, Metal1 strip, Via1 and Metal2 strip
    half = plan.strip_width // 2
    device.strip, device.strip_width = plan.strip, plan.strip_width
    device.gate_bars = bars
    for index in range(fingers + 1):
        centre = plan.column(index)
        device.columns.append(centre)
        draw.cuts(cell, tech, "Cont", (centre - half, rule("Cnt_c"), centre + half, finger - rule("Cnt_c")))
        strip = (centre - half, plan.strip[0], centre + half, plan.strip[1])
        draw.via(cell, tech, "Metal1", "Metal2", strip)
        rect("Metal1", strip)
        if index % 2:
            rect("Metal2", (centre - half, plan.strip[0], centre + half, drain_bus[3]))
        else:
            rect("Metal2", (centre - half, source_bus[1], centre + half, plan.strip[1]))
    rect("Metal2", drain_bus)
    rect("Metal2", source_bus)

    tie_metal = draw_body(cell, tech, plan, device.polarity)

    device.terminals = {"D": ("Metal2", drain_bus), "S": ("Metal2", source_bus), "G": ("Metal1", bars[0]), "B": ("Metal1", tie_metal)}
    if labels:
        draw.pins(cell, tech, device.terminals)
    return device


def from_netlist(path, cell_name, instance, into=None, **options):
    """A new layout holding cell_name (or the cell into), with instance of the schematic netlist
    drawn at its sizes."""
    found = netlist.device(path, cell_name, instance)
    layout, cell = draw.target(cell_name, into)
    device = draw_mos(cell, found.model, found.width, found.length, found.fingers, **options)
    return layout, cell, device
