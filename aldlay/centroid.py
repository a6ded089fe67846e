"""Gate centroids of two nets in a layout, to show that a matched pair is common-centroid.

The layout's connectivity is extracted, and each gate channel is given to the net of the diffusion
beside it. The centroid of a net is the area-weighted mean of its channels, leaving out the dummies
whose gates sit on a body tie.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from .tech import KitError, technology
from .wiring import LayoutError, Wiring, load, taps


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


class Extraction(Wiring):
    def __init__(self, layout, cell, tech):
        super().__init__(layout, cell, tech)
        poly, activ = self.region("GatPoly"), self.region("Activ")
        self.p_tap, self.n_tap = taps(layout, cell, tech)
        self.diffusion = activ - poly - self.p_tap - self.n_tap
        self.poly, self.channels = poly, activ & poly

        # diffusion and poly reach the metal through contacts, the N+ taps their well
        well = self.register("NWell", self.region("NWell"))
        for name in ("p_tap", "n_tap", "diffusion", "poly"):
            self.extractor.connect(self.register(name, getattr(self, name)), self.contact)
        self.extractor.connect(well, self.n_tap)
        self.extractor.connect_global(self.p_tap, "substrate")
        self.extract()

    def shapes(self, net, region):
        return self.extractor.shapes_of_net(net, region, True)

    def net(self, name):
        """The one net that the labels called name sit on."""
        found = {}
        for label, metal, net in self.labels():
            if label.string != name:
                continue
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
    try:
        layout, found = load(path, cell)
    except LayoutError as error:
        raise CentroidError(str(error)) from error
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
