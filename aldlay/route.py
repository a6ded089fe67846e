"""Routing of a cell assembled from primitives, which keep to Metal1 and Metal2 (a riser may be on Metal3).

Each net gets one horizontal Metal3 trunk in a channel band, and a vertical Metal4 branch runs from the
trunk to every terminal, where a stack of vias lands on the terminal's metal. A landing is placed at the
first point along the terminal, or along a short extension of it, where every shape it adds keeps its
space to the shapes of other nets, so branches may pass over any device."""

import numbers
from collections.abc import Sequence
from dataclasses import dataclass, field

import klayout.db as db

from . import draw, mos
from .tech import DBU, Technology, nm

LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUT = 190
ENDCAP = 50
LINE = 300
# a lone Metal2 or Metal3 pad must meet the Mn.d area: 0.3 by 0.48 um
PAD = (300, 480)
STEP = 50
# terminals up to this long (nm) set where the long ones land
SHORT = 10000
# Reach and spacing are each held to the largest drawing (1000 um), and a shape grows by no more
# than those two and a pad, so every coordinate given is held 3000 um inside KLayout's range.
LONGEST = nm(mos.LARGEST_UM)
FARTHEST = draw.LARGEST_COORDINATE - 3 * LONGEST


class RouteError(ValueError):
    pass


def whole_nm(name, value, least=-FARTHEST, most=FARTHEST):
    """value as an int in nm, or RouteError naming it"""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise RouteError(f"{name} {value!r} must be a whole number of nm")
    value = int(value)
    if not least <= value <= most:
        raise RouteError(f"{name} {value} nm is outside {least} to {most} nm")
    return value


def box_nm(name, box):
    """box as (left, bottom, right, top) ints in nm, not empty, or RouteError naming it"""
    if isinstance(box, (str, bytes)) or not isinstance(box, Sequence) or len(box) != 4:
        raise RouteError(f"{name} {box!r} must be four whole numbers of nm (left, bottom, right, top)")
    for edge in box:
        if isinstance(edge, bool) or not isinstance(edge, numbers.Integral):
            raise RouteError(f"{name} {box!r} must be four whole numbers of nm (left, bottom, right, top)")
    left, bottom, right, top = (int(edge) for edge in box)
    if max(abs(edge) for edge in (left, bottom, right, top)) > FARTHEST:
        raise RouteError(f"{name} {box!r} has an edge past the {FARTHEST} nm that the router reaches")
    if right <= left or top <= bottom:
        raise RouteError(f"{name} {box!r} is empty; it must be (left, bottom, right, top) with left below right "
                         f"and bottom below top")
    return left, bottom, right, top


def metal_name(name, metal):
    if not isinstance(metal, str) or metal not in LEVELS:
        raise RouteError(f"{name} {metal!r} must be one of {', '.join(LEVELS)}")
    return metal


def net_name(name, net):
    if not isinstance(net, str) or not net:
        raise RouteError(f"{name} {net!r} must be a net name (a string that is not empty)")
    return net


@dataclass
class Terminal:
    """A place that a net reaches: a metal and its box in nm. reach is how far (nm) the router may
    extend the box along its longer side to find room for its vias."""

    net: str
    metal: str
    box: tuple
    reach: int = 0
    name: str = ""

    def __post_init__(self):
        self.check()

    def check(self):
        """Raises RouteError for a field outside its limit and puts the box in whole nm."""
        if not isinstance(self.name, str):
            raise RouteError(f"terminal name {self.name!r} must be a string")
        label = f"terminal {self.name}" if self.name else "terminal"
        net_name(f"{label} net", self.net)
        if not isinstance(self.metal, str) or self.metal not in LEVELS:
            raise RouteError(f"{label} is on {self.metal}, which is none of {', '.join(LEVELS)}")
        self.box = box_nm(f"{label} box", self.box)
        self.reach = whole_nm(f"{label} reach", self.reach, least=0, most=LONGEST)


@dataclass
class Landing:
    terminal: Terminal
    x: int
    y: int
    shapes: list = field(default_factory=list)


def _box(box):
    return db.Box(*box)


def inside(box, outer):
    return outer[0] <= box[0] and box[2] <= outer[2] and outer[1] <= box[1] and box[3] <= outer[3]


class Router:
    """Routes nets over the shapes already in cell, one Metal3 trunk a slot of band (bottom, top) in nm."""

    def __init__(self, cell, tech, band, spacing=None):
        if not isinstance(cell, db.Cell):
            raise RouteError(f"cell {cell!r} must be a klayout.db.Cell")
        if abs(cell.layout().dbu - DBU) > 1e-12:
            raise RouteError(f"cell {cell.name} lies in a layout whose database unit is {cell.layout().dbu:g} um, "
                             f"not the {DBU:g} um (1 nm) that the router draws in")
        if not isinstance(tech, Technology):
            raise RouteError(f"tech {tech!r} must be the kit's Technology, as aldlay.tech.technology() gives it")
        self.cell, self.tech = cell, tech
        if isinstance(band, (str, bytes)) or not isinstance(band, Sequence) or len(band) != 2:
            raise RouteError(f"band {band!r} must be two whole numbers of nm (bottom, top)")
        sides = ("bottom", "top")
        self.band = tuple(whole_nm(f"band {side}", edge) for side, edge in zip(sides, band))
        if self.band[1] - self.band[0] < LINE:
            raise RouteError(f"band {band!r} is {self.band[1] - self.band[0]} nm tall and holds no trunk of "
                             f"{LINE} nm; note that the router takes nm")
        for side, edge in zip(sides, self.band):
            self.on_grid(f"band {side}", edge)
        # Every shape the router adds is under the wide-line widths, and a pad is shorter than the
        # parallel run of M1.e and Mn.e, so the plain spaces hold.
        self.spacing = {"Metal1": tech.nm("M1_b")}
        if spacing is not None:
            spacing = self.on_grid("spacing", whole_nm("spacing", spacing, most=LONGEST))
            if spacing < tech.nm("Mn_b"):
                raise RouteError(f"spacing {spacing} nm is under the {tech.nm('Mn_b')} nm of Mn.b")
        for metal in LEVELS[1:]:
            self.spacing[metal] = tech.nm("Mn_b") if spacing is None else spacing
        self.regions = {metal: {None: db.Region()} for metal in LEVELS}
        self.length = {}
        layout = cell.layout()
        for metal in LEVELS:
            index = draw.layer_index(layout, tech, metal)
            self.regions[metal][None].insert(db.Region(cell.begin_shapes_rec(index)))

    def on_grid(self, name, value):
        if value % self.tech.grid:
            raise RouteError(f"{name} {value} nm is off the {self.tech.grid} nm grid")
        return value

    def box_on_grid(self, name, box):
        box = box_nm(name, box)
        if any(edge % self.tech.grid for edge in box):
            raise RouteError(f"{name} {box} is off the {self.tech.grid} nm grid")
        return box

    def reserve(self, metal, box, net):
        """Keeps other nets away from box on metal, as if it were a shape of net."""
        self._reserve(metal_name("metal", metal), box_nm("box", box), net_name("net", net))

    def add(self, metal, box, net):
        """Draws box on metal as a shape of net and returns it."""
        return self._add(metal_name("metal", metal), self.box_on_grid("box", box), net_name("net", net))

    def clear(self, metal, box, net, own=None):
        """True when box keeps its space to every shape of another net on metal, and joins the
        shapes of its own net without a notch. Shapes of unknown net that touch own (the
        terminal) belong to it."""
        own = None if own is None else box_nm("own", own)
        return self._clear(metal_name("metal", metal), box_nm("box", box), net_name("net", net), own)

    def _reserve(self, metal, box, net):
        self.regions[metal].setdefault(net, db.Region()).insert(_box(box))

    def _add(self, metal, box, net):
        draw.rect(self.cell, self.tech, metal, box)
        self._reserve(metal, box, net)
        return box

    def _clear(self, metal, box, net, own=None):
        spacing = self.spacing[metal]
        shape = db.Region(_box(box))
        probe = db.Region(_box(draw.grow(box, spacing - 1)))
        same = db.Region()
        for other, region in self.regions[metal].items():
            if other is None and own is not None:
                same += region.interacting(db.Region(_box(own)))
                region = region.not_interacting(db.Region(_box(own)))
            if other == net:
                same += region
                continue
            if not region.interacting(probe).is_empty():
                return False

        # a same-net shape nearby must join this one without a gap or notch under the space
        near = same.interacting(probe)
        if near.is_empty():
            return True
        merged = (near + shape).merged()
        errors = merged.space_check(spacing).edges()
        return errors.interacting(probe).is_empty()

    def _terminal(self, terminal):
        if not isinstance(terminal, Terminal):
            raise RouteError(f"terminal {terminal!r} must be an aldlay.route.Terminal")
        terminal.check()
        self.box_on_grid(f"terminal {terminal.name} box" if terminal.name else "terminal box", terminal.box)
        return terminal

    def _stack(self, terminal, x, y, long_x):
        """Shapes of a via stack at (x, y) from the terminal's metal to Metal4, as (metal or cut, box)."""
        start = LEVELS.index(terminal.metal)
        half = CUT // 2
        cut = (x - half, y - half, x + half, y + half)
        shapes = []
        for level in range(start, len(LEVELS) - 1):
            lower, upper = LEVELS[level], LEVELS[level + 1]
            shapes.append((draw.VIAS[(lower, upper)], cut))
            if level > start:
                # the first pad lies along the terminal, the others along the branch
                across, along = PAD if level > start + 1 or not long_x else PAD[::-1]
                shapes.append((lower, (x - across // 2, y - along // 2, x + across // 2, y + along // 2)))
        # the enclosure on the terminal's own metal, endcap along its longer side
        side = self.tech.nm("V1_c") if terminal.metal == "Metal1" else self.tech.nm("Vn_c")
        enclosure = draw.grow(cut, ENDCAP, side) if long_x else draw.grow(cut, side, ENDCAP)
        return enclosure, shapes

    def _candidates(self, terminal, aim):
        box = terminal.box
        long_x = box[2] - box[0] >= box[3] - box[1]
        low, high = (box[0], box[2]) if long_x else (box[1], box[3])
        middle = self.tech.down((box[1] + box[3]) // 2 if long_x else (box[0] + box[2]) // 2)
        start = self.tech.up(low - terminal.reach)
        places = list(range(start - start % STEP, high + terminal.reach + 1, STEP))
        places.sort(key=lambda place: (not low <= place <= high, abs(place - aim(long_x, low, high))))
        for place in places:
            yield (place, middle) if long_x else (middle, place), long_x

    def land(self, terminal, trunk_y, prefer=None, taken=()):
        """Finds and returns a landing for terminal whose branch to trunk_y is clear. taken holds
        the x of the net's branches so far, whose vias on the trunk this one must share or clear."""
        terminal = self._terminal(terminal)
        trunk_y = self.on_grid("trunk_y", whole_nm("trunk_y", trunk_y))
        prefer = None if prefer is None else whole_nm("prefer", prefer)
        if isinstance(taken, (str, bytes)) or not isinstance(taken, (Sequence, set, frozenset)):
            raise RouteError(f"taken {taken!r} must be a list of whole numbers of nm")
        taken = [whole_nm("taken x", x) for x in taken]
        return self._land(terminal, trunk_y, prefer, taken)

    def _land(self, terminal, trunk_y, prefer, taken):
        apart = CUT + self.tech.nm("Vn_b")
        def aim(long_x, low, high):
            if long_x:
                return prefer if prefer is not None else (low + high) // 2
            return trunk_y

        net = terminal.net
        for (x, y), long_x in self._candidates(terminal, aim):
            if any(0 < abs(x - other) < apart for other in taken):
                continue
            enclosure, shapes = self._stack(terminal, x, y, long_x)
            extension = None
            box = terminal.box
            if not inside(enclosure, box):
                reach = (terminal.reach, 0) if long_x else (0, terminal.reach)
                if not inside(enclosure, draw.grow(box, *reach)):
                    continue
                extension = draw.bounds(box, enclosure)
                if not self._clear(terminal.metal, enclosure, net, own=box):
                    continue
                if not self._clear(terminal.metal, extension, net, own=box):
                    continue
            branch = (x - LINE // 2, min(y, trunk_y) - CUT // 2 - ENDCAP, x + LINE // 2, max(y, trunk_y) + CUT // 2 + ENDCAP)
            metals = [(metal, shape) for metal, shape in shapes if metal in LEVELS] + [("Metal4", branch)]
            own = box if terminal.metal == "Metal4" else None
            if all(self._clear(metal, shape, net, own=own if metal == terminal.metal else None) for metal, shape in metals):
                landing = Landing(terminal, x, y, shapes + [("Metal4", branch)])
                if extension is not None:
                    landing.shapes.append((terminal.metal, extension))
                return landing
        raise RouteError(f"no room to land net {net} on {terminal.name or terminal.metal} {terminal.box}")

    def route(self, net, terminals, slot, prefer=None):
        """Draws the trunk of net in slot (counted from the bottom of the band) and a branch to each
        terminal, and returns the landings. prefer is the x (nm) that a terminal at least as wide as
        it is tall lands nearest."""
        net = net_name("net", net)
        if net in self.length:
            raise RouteError(f"net {net} is routed already; give all its terminals in one call")
        if isinstance(slot, bool) or not isinstance(slot, numbers.Integral):
            raise RouteError(f"slot {slot!r} of net {net} must be a whole number of at least 0")
        trunk_y = self.band[0] + slot * (LINE + self.spacing["Metal3"]) + LINE // 2
        if slot < 0 or trunk_y + LINE // 2 > self.band[1]:
            raise RouteError(f"the band {self.band} holds no slot {slot} for net {net}")
        prefer = None if prefer is None else whole_nm("prefer", prefer)

        if isinstance(terminals, (str, bytes)) or not isinstance(terminals, Sequence):
            raise RouteError(f"terminals {terminals!r} of net {net} must be a list of Terminal")
        if not terminals:
            raise RouteError(f"net {net} has no terminal to route")
        for terminal in terminals:
            self._terminal(terminal)
            if terminal.net != net:
                raise RouteError(f"terminal {terminal.name} is on net {terminal.net}, not {net}")

        # a terminal at least as wide as tall lands nearest the middle of the net's short ones
        if prefer is None:
            short = [terminal for terminal in terminals if terminal.box[2] - terminal.box[0] <= SHORT] or terminals
            middles = sorted((terminal.box[0] + terminal.box[2]) // 2 for terminal in short)
            prefer = self.tech.down(middles[(len(middles) - 1) // 2])
        landings = []
        for terminal in terminals:
            landing = self._land(terminal, trunk_y, prefer, [landing.x for landing in landings])
            for metal, shape in landing.shapes:
                if metal in LEVELS:
                    self._add(metal, shape, net)
                else:
                    draw.rect(self.cell, self.tech, metal, shape)
            landings.append(landing)

        xs = [landing.x for landing in landings]
        # a trunk whose branches all meet at one x is still as long as a pad, for Mn.d
        reach = max(CUT // 2 + ENDCAP, PAD[1] // 2 - (max(xs) - min(xs)) // 2)
        trunk = (min(xs) - reach, trunk_y - LINE // 2, max(xs) + reach, trunk_y + LINE // 2)
        if not self._clear("Metal3", trunk, net):
            raise RouteError(f"the trunk of net {net} at y {trunk_y} nm meets another net")
        self._add("Metal3", trunk, net)
        for x in xs:
            draw.rect(self.cell, self.tech, "Via3", (x - CUT // 2, trunk_y - CUT // 2, x + CUT // 2, trunk_y + CUT // 2))
        self.length[net] = (trunk[2] - trunk[0]) + sum(abs(landing.y - trunk_y) for landing in landings)
        return landings
