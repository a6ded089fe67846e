"""Series stack of sg13_hv MOS units on one row of Activ, contacted at its two ends only."""

from dataclasses import dataclass, field

from . import draw, mos, netlist
from .tech import nm, technology

# height of the Metal2 buses at the two ends, as draw_mos draws them by default
BUS_UM = 0.5


@dataclass
class Stack:
    """A drawn stack: its cell, sizes and, for each terminal, the metal and box (nm) that a router may reach."""

    cell: object
    model: str
    unit_width: float
    unit_length: float
    units: int
    straps: str
    terminals: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)

    @property
    def polarity(self):
        return mos.MODELS[self.model]


def gate_space(tech):
    """Gat.b1 holds for 3.3 V gates over Activ, and is wider than Gat.b."""
    return tech.up(max(tech.nm("Gat_b"), tech.nm("Gat_b1")))


def check(tech, model, unit_width, unit_length, units, straps):
    """Raises ValueError for a parameter outside its limit; returns unit width and length in nm."""
    mos.model_name(model)
    if not isinstance(straps, str) or straps not in mos.STRAPS:
        raise ValueError(f"strap ends {straps!r} must be one of {', '.join(mos.STRAPS)}")
    mos.whole("units", units, least=2)
    finger = mos.on_grid(tech, "unit width", unit_width)
    gate = mos.on_grid(tech, "unit length", unit_length)
    (least, _), (shortest, longest) = mos.kit_range(tech, model)
    widest, reason = mos.widest_finger(tech, model, straps)
    if finger < least:
        raise ValueError(f"unit width {unit_width:g} um is under the minimum {least / 1000:g} um")
    if finger > widest:
        raise ValueError(f"unit width {unit_width:g} um is over the maximum {widest / 1000:g} um ({reason})")
    mos.check_length(model, "unit length", unit_length, gate, shortest, longest)

    row = mos.FingerPlan(tech, model, least, gate, units, straps, space=gate_space(tech)).activ[2]
    mos.within_reach("units", units, row)
    return finger, gate


def draw_stack(cell, model, unit_width, unit_length, units, straps="top", labels=True, tech=None):
    """Draws units gates in series into cell, sizes in um. D is the left end and S the right end."""
    tech = tech or technology()
    finger, gate = check(tech, model, unit_width, unit_length, units, straps)
    plan = mos.FingerPlan(tech, model, finger, gate, units, straps, space=gate_space(tech))
    rule = tech.nm
    stack = Stack(cell, model, unit_width, unit_length, units, straps)
    rect = lambda name, box: draw.rect(cell, tech, name, box)

    # gates on one Activ row, then the buses at its two ends
    stack.gates, bars = mos.draw_gates(cell, tech, plan, units)
    drain_bus, source_bus = mos.buses(tech, plan, bars, tech.up(nm(BUS_UM)))
    half = plan.strip_width // 2
    ends = plan.column(0), plan.activ[2] - plan.column(0)
    for centre, bus_box in zip(ends, (drain_bus, source_bus)):
        draw.cuts(cell, tech, "Cont", (centre - half, rule("Cnt_c"), centre + half, finger - rule("Cnt_c")))
        strip = (centre - half, plan.strip[0], centre + half, plan.strip[1])
        draw.via(cell, tech, "Metal1", "Metal2", strip)
        rect("Metal1", strip)
        rect("Metal2", (centre - half, min(strip[1], bus_box[1]), centre + half, max(strip[3], bus_box[3])))
        rect("Metal2", bus_box)

    tie_metal = mos.draw_body(cell, tech, plan, stack.polarity)

    stack.terminals = {"D": ("Metal2", drain_bus), "S": ("Metal2", source_bus), "G": ("Metal1", bars[0]), "B": ("Metal1", tie_metal)}
    if labels:
        draw.pins(cell, tech, stack.terminals)
    return stack


def chain(path, cell_name, instances):
    """The devices of instances in order, checked to form one series chain of equal units."""
    if isinstance(instances, str) or len(instances) < 2:
        raise netlist.NetlistError(f"a stack needs at least two instances, not {instances!r}")
    if len(set(instances)) < len(instances):
        raise netlist.NetlistError(f"instances {', '.join(instances)} name a device twice")
    everything = netlist.read_cell(path, cell_name)
    devices = [netlist.device(path, cell_name, name) for name in instances]
    where = f"subcircuit {cell_name} in {path}"

    first = devices[0]
    for found in devices[1:]:
        for what, value, expected in (("model", found.model, first.model), ("W", f"{found.width:g} um", f"{first.width:g} um"),
                                      ("L", f"{found.length:g} um", f"{first.length:g} um")):
            if value != expected:
                raise netlist.NetlistError(f"{found.name} has {what} {value} and {first.name} {expected}, "
                                           f"but the units of a stack must be equal")
    for found in devices:
        multiplier = found.values.get("m", 1)
        if found.fingers != 1 or multiplier != 1:
            raise netlist.NetlistError(f"{found.name} has ng={found.fingers} and m={multiplier:g}, "
                                       f"but every unit of a stack is one gate (ng=1, m=1)")
    for what, position in (("gate", 1), ("body", 3)):
        nets = sorted({found.nets[position] for found in devices})
        if len(nets) > 1:
            raise netlist.NetlistError(f"the stack in {where} has {what} nets {', '.join(nets)} and needs one")

    # every inner node joins the source of one unit to the drain of the next, and nothing else
    for upper, lower in zip(devices, devices[1:]):
        node = upper.nets[2]
        if node != lower.nets[0]:
            turned = " (it runs the other way, so list the instances in reverse)" if upper.nets[0] == lower.nets[2] else ""
            raise netlist.NetlistError(f"{upper.name} source {node} is not {lower.name} drain {lower.nets[0]}, "
                                       f"so {', '.join(instances)} is no chain{turned}")
        if sum(other.nets.count(node) for other in everything.values()) != 2:
            raise netlist.NetlistError(f"inner node {node} of the stack in {where} is used by more than "
                                       f"{upper.name} source and {lower.name} drain")
    return devices


def from_netlist(path, cell_name, instances, into=None, **options):
    """A new layout holding cell_name (or the cell into), with the chain of instances drawn as one
    stack at its sizes."""
    devices = chain(path, cell_name, instances)
    layout, cell = draw.target(cell_name, into)
    unit = devices[0]
    stack = draw_stack(cell, unit.model, unit.width, unit.length, len(devices), **options)
    return layout, cell, stack
