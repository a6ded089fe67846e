"""Guard rings, body ties and gateless Activ of a layout, judged from the drawing.

Every merged P+ and N+ tie is read as a closed ring, an open ring or a strip. Each side must keep
its contact gaps within the pitch that aldlay draws it at and within 1 um, and reach a labelled pin
through metal. Activ without a gate that is no tie of its region (N+ outside NWell, P+ inside it)
is reported as well. The design notes on guard rings give the method.

    python -m aldlay.ringcheck GDS [--cell NAME] [--rings N] [--ring-pitch UM]
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from . import draw
from .ring import CONTACT_GAP_UM, PITCH, check_pitch
from .tech import KitError, technology
from .wiring import LayoutError, Wiring, load, region, taps

IMPLANTS = ("P+", "N+")


class RingError(ValueError):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


@dataclass(frozen=True)
class Tie:
    shape: str  # ring or strip
    implant: str
    box: tuple  # um
    findings: tuple
    details: str = ""

    def line(self):
        corners = " ".join(f"{value:.3f}" for value in self.box)
        verdict = "; ".join(self.findings) if self.findings else f"{self.details}: ok"
        return f"{self.shape} {self.implant} {corners} um: {verdict}"


@dataclass(frozen=True)
class Judgement:
    cell: str
    ties: tuple
    closed: int
    expected: object  # closed rings asked for, or None
    notes: tuple  # findings of the cell as a whole

    @property
    def findings(self):
        return sum(len(tie.findings) for tie in self.ties) + len(self.notes)

    def lines(self):
        opened = sum(1 for tie in self.ties if tie.shape == "ring") - self.closed
        strips = sum(1 for tie in self.ties if tie.shape == "strip")
        closed = plural(self.closed, "closed ring")
        if self.expected is not None:
            closed += f" ({self.expected} expected)"
        summary = f"ringcheck {self.cell}: {closed}, {plural(opened, 'open ring')}, {plural(strips, 'tie strip')}, {plural(self.findings, 'finding')}"
        if self.notes:
            summary += ": " + "; ".join(self.notes)
        return [tie.line() for tie in self.ties] + [summary]


def is_rectangle(points):
    contour = db.Polygon(points)
    return contour.area() == contour.bbox().area()


def classify(polygon):
    """ring or strip, and the finding that stops a shape from being judged"""
    if polygon.holes() == 0:
        return ("strip", None) if polygon.is_box() else ("ring", "not closed")
    contours = [list(polygon.each_point_hull()), list(polygon.each_point_hole(0))]
    if polygon.holes() > 1 or not all(map(is_rectangle, contours)):
        return "ring", "not a rectangular ring"
    return "ring", None


def sides(polygon):
    """(name, box, axis) of each side of a rectangular ring or strip. The sides overlap at the corners."""
    hull = polygon.bbox()
    if polygon.holes() == 0:
        return [("strip", hull, "x" if hull.width() >= hull.height() else "y")]
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return [("bottom", db.Box(hull.left, hull.bottom, hull.right, hole.bottom), "x"),
            ("top", db.Box(hull.left, hole.top, hull.right, hull.top), "x"),
            ("left", db.Box(hull.left, hull.bottom, hole.left, hull.top), "y"),
            ("right", db.Box(hole.right, hull.bottom, hull.right, hull.top), "y")]


def spans(side, axis, contacts):
    """(start, end) along axis of every contact centred in side, in database units."""
    found = []
    for box in contacts:
        # doubled centres stay whole for odd contact sizes
        if 2 * side.left <= box.left + box.right <= 2 * side.right and 2 * side.bottom <= box.bottom + box.top <= 2 * side.top:
            found.append((box.left, box.right) if axis == "x" else (box.bottom, box.top))
    return sorted(found)


def largest_gap(side, axis, covered):
    """Longest stretch of side along axis that the spans in covered leave open."""
    low, high = (side.left, side.right) if axis == "x" else (side.bottom, side.top)
    largest, reached = 0, low
    for start, end in covered:
        largest = max(largest, start - reached)
        reached = max(reached, end)
    return max(largest, high - reached)


class Connectivity(Wiring):
    """Nets of ties, contacts, Metal1 to Metal5 and vias, with the labels on each net."""

    def __init__(self, layout, cell, tech, ties):
        super().__init__(layout, cell, tech)
        self.ties = {implant: self.register(f"tie{index}", region) for index, (implant, region) in enumerate(ties.items())}
        for region in self.ties.values():
            self.extractor.connect(region, self.contact)
        self.extract()

        # pin names by net
        self.names = {}
        for label, _, net in self.labels():
            if net is not None:
                self.names.setdefault(net.cluster_id, set()).add(label.string)

        # tie shapes by net
        self.nets = {implant: [] for implant in self.ties}
        for net in self.extractor.netlist().top_circuit().each_net():
            for implant, region in self.ties.items():
                shapes = self.extractor.shapes_of_net(net, region, True)
                if not shapes.is_empty():
                    self.nets[implant].append((shapes, net.cluster_id))

    def pins(self, implant, polygon):
        tie = db.Region(polygon)
        for shapes, cluster in self.nets[implant]:
            if not shapes.interacting(tie).is_empty():
                return sorted(self.names.get(cluster, ()))
        return []


def judge_tie(shape, polygon, contacts, pins, dbu, pitch):
    """Findings and details of one rectangular ring or strip whose contacts are drawn at pitch (nm)."""
    findings = [] if pins else ["no metal reaches a labelled pin"]
    boxes = [contact.bbox() for contact in contacts.each()]
    limit = round(CONTACT_GAP_UM / dbu)
    measured = [(largest_gap(side, axis, spans(side, axis, boxes)), name) for name, side, axis in sides(polygon)]
    drawn = "ring" if shape == "ring" else "tie"

    def place(name):
        return "on the strip" if shape == "strip" else f"on the {name} side"

    # gap limits, the smaller one first
    if not boxes:
        findings.append("no contacts")
    else:
        for gap, name in measured:
            if pitch < limit and gap > pitch:
                findings.append(f"largest gap {gap * dbu:.3f} um {place(name)} over the {pitch * dbu:.3f} um {drawn} pitch")
            elif gap > limit:
                findings.append(f"largest gap {gap * dbu:.3f} um {place(name)} over {CONTACT_GAP_UM:.3f} um")

    gap, name = max(measured, key=lambda item: item[0])
    pin = "pin " + ",".join(pins) if pins else "no pin"
    details = f"{pin}, {plural(len(boxes), 'contact')}, largest gap {gap * dbu:.3f} um"
    if shape == "ring":
        details += f" {place(name)}"
    return findings, f"{details}, {drawn} pitch {pitch * dbu:.3f} um"


def stray_activ(layout, cell, tech):
    """(polygon, implant, finding) of each piece of gateless Activ that is no tie of its region. Such
    a piece breaks no kit rule and no net, but the devices beside it lose their close body tie."""
    activ, implant, well = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell"))
    gateless = activ.merged().not_interacting(activ & region(layout, cell, tech, "GatPoly"))
    pieces = [((gateless - implant) - well, "N+", "Activ without a gate is N+ outside NWell"),
              ((gateless & implant) & well, "P+", "Activ without a gate is P+ inside NWell")]
    return [(polygon, kind, finding) for found, kind, finding in pieces for polygon in found.merged().each()]


def judge(path, cell=None, rings=None, tech=None, ring_pitch=PITCH):
    """Every ring and tie strip of the top cell (or cell) of the layout at path, with its findings.
    Rings are judged against ring_pitch (um) and strips against the pitch of every body tie."""
    if rings is not None and rings < 0:
        raise RingError(f"the closed rings expected, {rings}, must be 0 or more")
    try:
        layout, found = load(path, cell)
    except LayoutError as error:
        raise RingError(str(error)) from error
    if found.bbox().empty():
        raise RingError(f"cell {found.name} in {path} holds no shapes")
    dbu = layout.dbu

    try:
        tech = tech or technology()
        try:
            pitches = {"ring": check_pitch(tech, ring_pitch), "strip": draw.cut_pitch(tech, "Cont")}
        except ValueError as error:
            raise RingError(f"ring {error}") from error
        ties = dict(zip(IMPLANTS, (tie.merged() for tie in taps(layout, found, tech))))
        connectivity = Connectivity(layout, found, tech, ties)
        contacts = connectivity.contact
    except KitError as error:
        raise RingError(f"cannot check {found.name}: {error}") from error

    judged, closed = [], 0
    for kind in IMPLANTS:
        for polygon in ties[kind].each():
            closed += polygon.holes() > 0
            hull = polygon.bbox()
            box = tuple(value * dbu for value in (hull.left, hull.bottom, hull.right, hull.top))
            shape, problem = classify(polygon)
            if problem:
                tie = Tie(shape, kind, box, (problem,))
            else:
                inside = contacts.inside(db.Region(polygon))
                findings, details = judge_tie(shape, polygon, inside, connectivity.pins(kind, polygon), dbu, pitches[shape])
                tie = Tie(shape, kind, box, tuple(findings), details)
            judged.append(((hull.bottom, hull.left, hull.right, hull.top, kind), tie))
    for polygon, implant, finding in stray_activ(layout, found, tech):
        hull = polygon.bbox()
        box = tuple(value * dbu for value in (hull.left, hull.bottom, hull.right, hull.top))
        judged.append(((hull.bottom, hull.left, hull.right, hull.top, implant), Tie("activ", implant, box, (finding,))))
    judged.sort(key=lambda item: item[0])

    notes = []
    if not any(tie.shape in ("ring", "strip") for _, tie in judged):
        notes.append("no ring and no tie strip")
    if rings is not None and closed != rings:
        notes.append(f"{plural(closed, 'closed ring')}, {rings} expected")
    return Judgement(found.name, tuple(tie for _, tie in judged), closed, rings, tuple(notes))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m aldlay.ringcheck", description="Guard rings and body ties of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--rings", type=int, metavar="N", help="closed rings that the cell must hold")
    parser.add_argument("--ring-pitch", type=float, default=PITCH, metavar="UM",
                        help=f"contact pitch that the rings are drawn at (default {PITCH:g})")
    options = parser.parse_args(arguments)
    if options.rings is not None and options.rings < 0:
        parser.error(f"--rings {options.rings} must be 0 or more")
    try:
        result = judge(options.gds, options.cell, options.rings, ring_pitch=options.ring_pitch)
    except RingError as error:
        print(f"ringcheck: {error}", file=sys.stderr)
        return 2
    print("\n".join(result.lines()))
    return 1 if result.findings else 0


if __name__ == "__main__":
    sys.exit(main())
