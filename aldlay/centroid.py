"""Gate centroids of two nets in a layout, to show that a matched pair is common-centroid.

A gate channel is GatPoly AND Activ. A channel belongs to net N when a source/drain diffusion
beside it (Activ minus GatPoly, touching the channel) is on N. A channel whose gate poly is on the
net of a body tie is a dummy and is left out. The body ties are the P+ taps (Activ under pSD outside
NWell) and the N+ taps (Activ not under pSD inside NWell). A diode-connected device has its gate
on its own drain, which is no tie net, so it counts. The centroid of a net is the
area-weighted mean of its channels' centroids, and nets are named by the labels on the Metal1 to
Metal5 text layers.

    python -m aldlay.centroid GDS NET NET [--cell NAME] [--limit NM]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import KitError, technology

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = tuple(f"Via{level}" for level in range(1, 5))


class CentroidError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    net: str
    area: float  # um2
    channels: int
    x: float  # um
    y: float

    def line(self):
        return f"{self.net} gate {self.area:.6f} um2 in {self.channels} channels, centroid {self.x:.4f} {self.y:.4f} um"


@dataclass(frozen=True)
class Measurement:
    cell: str
    gates: dict  # net name to Gate, in the order asked
    distance: float  # nm

    def lines(self):
        first, second = self.gates
        return [gate.line() for gate in self.gates.values()] + [f"distance {first} {second} {self.distance:.3f} nm"]


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"cannot read {path}: {error}") from error
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise CentroidError(f"{path} has no cell {cell}")
        return layout, found
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CentroidError(f"{path} must have exactly one top cell or a --cell choice, it has {len(tops)} ({names})")
    return layout, tops[0]


def moments(polygon):
    """Twice the area and six times its first moments, in database units, holes subtracted."""
    total = [0, 0, 0]
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(hole)), -1) for hole in range(polygon.holes())]
    for points, sign in contours:
        area = moment_x = moment_y = 0
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            area += cross
            moment_x += (start.x + end.x) * cross
            moment_y += (start.y + end.y) * cross
        orientation = sign if area > 0 else -sign
        total = [value + orientation * part for value, part in zip(total, (area, moment_x, moment_y))]
    return total


class Extraction:
    def __init__(self, layout, cell, tech):
        self.layout, self.cell, self.tech = layout, cell, tech
        activ, poly = self.region("Activ"), self.region("GatPoly")
        implant, well = self.region("pSD"), self.region("NWell")
        self.p_tap = (activ & implant) - well
        self.n_tap = (activ - implant) & well
        self.diffusion = activ - poly - self.p_tap - self.n_tap
        self.poly, self.channels = poly, activ & poly

        # connectivity
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.metals = [self.register(name, self.region(name)) for name in METALS]
        vias = [self.register(name, self.region(name)) for name in VIAS]
        contact, well = self.register("Cont", self.region("Cont")), self.register("NWell", well)
        for name in ("p_tap", "n_tap", "diffusion", "poly"):
            self.extractor.connect(self.register(name, getattr(self, name)), contact)
        self.extractor.connect(contact, self.metals[0])
        for lower, via, upper in zip(self.metals, vias, self.metals[1:]):
            self.extractor.connect(lower, via)
            self.extractor.connect(via, upper)
        self.extractor.connect(well, self.n_tap)
        self.extractor.connect_global(self.p_tap, "substrate")
        self.extractor.extract_netlist()

    def region(self, name):
        index = self.layout.find_layer(*self.tech.layer(name))
        return db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))

    def register(self, name, region):
        self.extractor.register(region, name)
        self.extractor.connect(region)
        return region

    def shapes(self, net, region):
        return self.extractor.shapes_of_net(net, region, True)

    def net(self, name):
        """The one net that the labels called name sit on."""
        found = {}
        for metal, region in zip(METALS, self.metals):
            index = self.layout.find_layer(*self.tech.layer(metal, "text"))
            if index is None:
                continue
            for label in (text for text in db.Texts(self.cell.begin_shapes_rec(index)).each() if text.string == name):
                net = self.extractor.probe_net(region, label.position())
                if net is None:
                    raise CentroidError(f"label {name} at {label.x * self.layout.dbu:g} {label.y * self.layout.dbu:g} um is on no {metal}")
                found[net.cluster_id] = net
        if not found:
            raise CentroidError(f"no label names net {name} in {self.cell.name}")
        if len(found) > 1:
            raise CentroidError(f"labels {name} sit on {len(found)} unconnected pieces in {self.cell.name}")
        return next(iter(found.values()))

    def tied_poly(self):
        tied = db.Region()
        for net in self.extractor.netlist().top_circuit().each_net():
            if not (self.shapes(net, self.p_tap).is_empty() and self.shapes(net, self.n_tap).is_empty()):
                tied += self.shapes(net, self.poly)
        return tied

    def gate(self, name, dummies):
        net = self.net(name)
        channels = self.channels.interacting(self.shapes(net, self.diffusion)).not_interacting(dummies)
        if channels.is_empty():
            raise CentroidError(f"net {name} has no gate area beside its diffusion in {self.cell.name}")
        area, moment_x, moment_y = (sum(column) for column in zip(*map(moments, channels.each())))
        dbu = self.layout.dbu
        return Gate(name, area / 2 * dbu * dbu, channels.count(), moment_x / (3 * area) * dbu, moment_y / (3 * area) * dbu)


def measure(path, nets, cell=None, tech=None):
    """Gate centroids of two nets in the layout at path and their distance in nm."""
    nets = list(nets)
    if len(nets) != 2:
        raise CentroidError(f"two nets are measured, not {len(nets)}")
    if nets[0] == nets[1]:
        raise CentroidError(f"the two nets are both {nets[0]}")
    layout, found = load(path, cell)
    try:
        extraction = Extraction(layout, found, tech or technology())
    except KitError as error:
        raise CentroidError(f"no layer map for {found.name}: {error}") from error
    dummies = extraction.tied_poly()
    first, second = (extraction.gate(name, dummies) for name in nets)
    distance = math.hypot(first.x - second.x, first.y - second.y) * 1000
    return Measurement(found.name, {first.net: first, second.net: second}, distance)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m aldlay.centroid", description="Gate centroids of two nets in a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("nets", nargs=2, metavar="NET")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--limit", type=float, metavar="NM", help="exit 1 when the distance is above this many nm")
    options = parser.parse_args(arguments)
    if options.limit is not None and not options.limit >= 0:
        parser.error(f"--limit {options.limit:g} nm must be 0 or more")
    try:
        result = measure(options.gds, options.nets, options.cell)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    print("\n".join(result.lines()))
    if options.limit is not None and result.distance > options.limit:
        print(f"centroid: distance {result.distance:.3f} nm is over the limit of {options.limit:g} nm", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
