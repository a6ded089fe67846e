"""Routing of a cell assembled from primitives, which keep to Metal1 and Metal2 (a riser may be on Metal3).

Each net gets one horizontal Metal3 trunk in a channel band, and a vertical Metal4 branch runs from the
trunk to every terminal, where a stack of vias lands on the terminal's metal. A landing is placed at the
first point along the terminal, or along a short extension of it, where every shape it adds keeps its
space to the shapes of other nets, so branches may pass over any device."""

from dataclasses import dataclass, field

import klayout.db as db

from . import draw

LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUT = 190
ENDCAP = 50
LINE = 300
# a lone Metal2 or Metal3 pad must meet the Mn.d area: 0.3 by 0.48 um
PAD = (300, 480)
STEP = 50
# terminals up to this long (nm) set where the long ones land
SHORT = 10000


class RouteError(ValueError):
    pass


@dataclass
class Terminal:
    """A place that a net reaches: a metal and its box in nm. reach is how far (nm) the router may
    extend the box along its longer side to find room for its vias."""

    net: str
    metal: str
    box: tuple
    reach: int = 0
    name: str = ""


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
    def __init__(self, cell, tech, band, spacing=None):
        self.cell, self.tech = cell, tech
        self.band = band
        # Every shape the router adds is under the wide-line widths, and a pad is shorter than the
        # parallel run of M1.e and Mn.e, so the plain spaces hold.
        self.spacing = {"Metal1": tech.nm("M1_b")}
        for metal in LEVELS[1:]:
            self.spacing[metal] = tech.nm("Mn_b") if spacing is None else spacing
        self.regions = {metal: {None: db.Region()} for metal in LEVELS}
        self.length = {}
        layout = cell.layout()
        for metal in LEVELS:
            index = draw.layer_index(layout, tech, metal)
            self.regions[metal][None].insert(db.Region(cell.begin_shapes_rec(index)))

    def reserve(self, metal, box, net):
        self.regions[metal].setdefault(net, db.Region()).insert(_box(box))

    def add(self, metal, box, net):
        draw.rect(self.cell, self.tech, metal, box)
        self.reserve(metal, box, net)
        return box

    def clear(self, metal, box, net, own=None):
        """True when box keeps its space to every shape of another net on metal, and joins the
        shapes of its own net without a notch. Shapes of unknown net that touch own (the
        terminal) belong to it."""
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
                if not self.clear(terminal.metal, enclosure, net, own=box):
                    continue
                if not self.clear(terminal.metal, extension, net, own=box):
                    continue
            branch = (x - LINE // 2, min(y, trunk_y) - CUT // 2 - ENDCAP, x + LINE // 2, max(y, trunk_y) + CUT // 2 + ENDCAP)
            metals = [(metal, shape) for metal, shape in shapes if metal in LEVELS] + [("Metal4", branch)]
            own = box if terminal.metal == "Metal4" else None
            if all(self.clear(metal, shape, net, own=own if metal == terminal.metal else None) for metal, shape in metals):
                landing = Landing(terminal, x, y, shapes + [("Metal4", branch)])
                if extension is not None:
                    landing.shapes.append((terminal.metal, extension))
                return landing
        raise RouteError(f"no room to land net {net} on {terminal.name or terminal.metal} {terminal.box}")

    def route(self, net, terminals, slot, prefer=None):
        """Draws the trunk of net in slot (counted from the bottom of the band) and a branch to each terminal."""
        trunk_y = self.band[0] + slot * (LINE + self.spacing["Metal3"]) + LINE // 2
        if slot < 0 or trunk_y + LINE // 2 > self.band[1]:
            raise RouteError(f"the band {self.band} holds no slot {slot} for net {net}")

        if not terminals:
            raise RouteError(f"net {net} has no terminal to route")
        for terminal in terminals:
            if terminal.metal not in LEVELS:
                raise RouteError(f"terminal {terminal.name} is on {terminal.metal}, which is none of {', '.join(LEVELS)}")

        # a long terminal lands near the middle of the net's short ones
        if prefer is None:
            short = [terminal for terminal in terminals if terminal.box[2] - terminal.box[0] <= SHORT] or terminals
            middles = sorted((terminal.box[0] + terminal.box[2]) // 2 for terminal in short)
            prefer = self.tech.down(middles[(len(middles) - 1) // 2])
        landings = []
        for terminal in terminals:
            if terminal.net != net:
                raise RouteError(f"terminal {terminal.name} is on net {terminal.net}, not {net}")
            landing = self.land(terminal, trunk_y, prefer, [landing.x for landing in landings])
            for metal, shape in landing.shapes:
                if metal in LEVELS:
                    self.add(metal, shape, net)
                else:
                    draw.rect(self.cell, self.tech, metal, shape)
            landings.append(landing)

        xs = [landing.x for landing in landings]
        # a trunk whose branches all meet at one x is still as long as a pad, for Mn.d
        reach = max(CUT // 2 + ENDCAP, PAD[1] // 2 - (max(xs) - min(xs)) // 2)
        trunk = (min(xs) - reach, trunk_y - LINE // 2, max(xs) + reach, trunk_y + LINE // 2)
        if not self.clear("Metal3", trunk, net):
            raise RouteError(f"the trunk of net {net} at y {trunk_y} nm meets another net")
        self.add("Metal3", trunk, net)
        for x in xs:
            draw.rect(self.cell, self.tech, "Via3", (x - CUT // 2, trunk_y - CUT // 2, x + CUT // 2, trunk_y + CUT // 2))
        self.length[net] = (trunk[2] - trunk[0]) + sum(abs(landing.y - trunk_y) for landing in landings)
        return landings
