"""Our own measurement of two kit rules on a built layout: LU.b and the wide-line spacing rules.

LU.b is the largest distance from any point of the N+ area outside NWell to the nearest contacted
P+ substrate tie. We find it by branch and bound over pieces of the area, because the farthest
point can lie inside the area or in the middle of an edge. The wide-line rules (M1.e, M1.f, Mn.e,
Mn.f, TM2.bR) take the least space beside the wide part of a metal along a long enough run, derived
as the kit's deck derives it.

    python -m aldlay.rules GDS... [--cell NAME]
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from .tech import KitError, technology
from .wiring import LayoutError, load, region

TOLERANCE_NM = 1.0
PIECE_LIMIT = 4_000_000
SEARCH_FACTOR = 2  # spaces are measured up to twice the rule value
CHUNK = 4_000_000  # point and segment pairs in one numpy block


class RulesError(ValueError):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    table: str  # prefix of the kit's rule names: M1_e gives M1_e, M1_e_w and M1_e_cr
    exclude: str = ""  # layer left out of the wide part (the inductor on TopMetal2)


WIDE_RULES = (
    WideRule("M1.e", "Metal1", "M1_e"),
    WideRule("M1.f", "Metal1", "M1_f"),
    *(WideRule(f"M{level}.{letter}", f"Metal{level}", f"Mn_{letter}") for level in range(2, 6) for letter in "ef"),
    WideRule("TM2.bR", "TopMetal2", "TM2_bR", exclude="IND"),
)
TIE_RULE = "LU_b"


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str
    text: str
    violation: bool

    def line(self):
        return f"{self.cell} {self.rule}: {self.text}: {'VIOLATION' if self.violation else 'ok'}"


def um(value_nm):
    return f"{value_nm / 1000:.3f}"


def limit(value_um):
    return f"{value_um:g} um"


# tie distance

def segments(ties):
    """The edges of the merged ties as an (M, 4) array of x1, y1, x2, y2 in nm."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def distances(points, edges):
    """The distance in nm from each point (N, 2) to each edge (M, 4), as an (N, M) array."""
    start, delta = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((delta**2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - start[None, :, :]
    along = np.clip((offset * delta[None]).sum(axis=2) / length, 0.0, 1.0)
    nearest = offset - along[:, :, None] * delta[None]
    return np.sqrt((nearest**2).sum(axis=2))


def trapezoids(area):
    """Pieces of the area as rows of y0, y1, left0, right0, left1, right1 (nm): the bottom edge
    at y0 runs from left0 to right0 and the top edge at y1 from left1 to right1."""
    rows = []
    for polygon in area.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            points = [(point.x, point.y) for point in piece.each_point()]
            low, high = min(y for _, y in points), max(y for _, y in points)
            bottom = [x for x, y in points if y == low]
            top = [x for x, y in points if y == high]
            rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(rows, dtype=float).reshape(-1, 6)


def corners(pieces):
    """The four corners and the centre of each piece, as an (N, 5, 2) array."""
    low, high, left0, right0, left1, right1 = pieces.T
    points = np.stack([
        np.stack([left0, low], axis=1), np.stack([right0, low], axis=1),
        np.stack([left1, high], axis=1), np.stack([right1, high], axis=1),
    ], axis=1)
    centre = points.mean(axis=1, keepdims=True)
    return np.concatenate([points, centre], axis=1)


def bounds(pieces, edges):
    """For each piece, the largest distance at its corners and centre (a point that really lies
    that far), where that point is, and an upper bound of the distance over the whole piece."""
    points = corners(pieces)
    count = len(pieces)
    found = np.empty(count)
    where = np.empty((count, 2))
    upper = np.empty(count)
    step = max(1, CHUNK // (5 * len(edges)))
    for first in range(0, count, step):
        block = points[first:first + step]
        table = distances(block.reshape(-1, 2), edges).reshape(len(block), 5, len(edges))
        nearest = table.min(axis=2)
        best = nearest.argmax(axis=1)
        rows = np.arange(len(block))
        found[first:first + step] = nearest[rows, best]
        where[first:first + step] = block[rows, best]

        # the distance to one edge is convex, so its largest value over a piece is at a corner
        convex = table[:, :4, :].max(axis=1).min(axis=1)
        radius = np.sqrt(((block[:, :4, :] - block[:, 4:, :]) ** 2).sum(axis=2)).max(axis=1)
        upper[first:first + step] = np.minimum(convex, nearest[:, 4] + radius)
    return found, where, upper


def split(pieces):
    """Halve each piece across its longer side, keeping the top and bottom edges horizontal."""
    low, high, left0, right0, left1, right1 = pieces.T
    wide = np.maximum(right0 - left0, right1 - left1) > high - low
    across, down = pieces[wide], pieces[~wide]

    low, high, left0, right0, left1, right1 = across.T
    middle0, middle1 = (left0 + right0) / 2, (left1 + right1) / 2
    halves = [
        np.stack([low, high, left0, middle0, left1, middle1], axis=1),
        np.stack([low, high, middle0, right0, middle1, right1], axis=1),
    ]

    low, high, left0, right0, left1, right1 = down.T
    middle, left, right = (low + high) / 2, (left0 + left1) / 2, (right0 + right1) / 2
    halves += [
        np.stack([low, middle, left0, right0, left, right], axis=1),
        np.stack([middle, high, left, right, left1, right1], axis=1),
    ]
    return np.concatenate(halves)


def farthest(area, ties, tolerance=TOLERANCE_NM, piece_limit=PIECE_LIMIT):
    """The largest distance in nm from a point of area to ties, and that point.

    No point of the area lies more than tolerance farther than the value returned."""
    edges = segments(ties)
    pieces = trapezoids(area)
    if not len(edges):
        raise RulesError("no tie edges to measure from")
    best, best_point, seen = -1.0, None, 0
    while len(pieces):
        seen += len(pieces)
        if seen > piece_limit:
            raise RulesError(f"the worst point was not bounded within {tolerance:g} nm in {piece_limit} pieces")
        found, where, upper = bounds(pieces, edges)
        top = int(found.argmax())
        if found[top] > best:
            best, best_point = float(found[top]), tuple(float(value) for value in where[top])
        pieces = pieces[upper > best + tolerance]
        if len(pieces):
            pieces = split(pieces)
    return best, best_point


def tie_rule(layout, cell, tech):
    activ, implant, well, contact = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell", "Cont"))
    n_plus = (activ - implant) - well
    ties = (activ & implant) - well
    contacted = ties.interacting(contact & ties)
    rule = tech.rule(TIE_RULE)

    if n_plus.is_empty():
        return Finding(cell.name, "LU.b", f"no N+ area outside NWell, rule at most {limit(rule)}", False)
    if contacted.is_empty():
        return Finding(cell.name, "LU.b", f"N+ area outside NWell and no contacted P+ tie, rule at most {limit(rule)}", True)
    distance, (x, y) = farthest(n_plus, contacted.merged())
    margin = rule * 1000 - distance
    text = (f"worst N+ point at ({um(x)}, {um(y)}) is {um(distance)} um from a contacted P+ tie, "
            f"rule at most {limit(rule)}, margin {um(margin)} um")
    return Finding(cell.name, "LU.b", text, margin < 0)


# wide-line spacing

def wide_rule(layout, cell, tech, rule):
    space, width, run = (tech.rule(rule.table + suffix) for suffix in ("", "_w", "_cr"))
    metal = region(layout, cell, tech, rule.metal)
    base = metal - region(layout, cell, tech, rule.exclude) if rule.exclude else metal
    half = tech.nm(rule.table + "_w") // 2
    wide = base.sized(-half).sized(half)
    what = f"{rule.metal} line wider than {limit(width)}"
    if wide.is_empty():
        return Finding(cell.name, rule.name, f"no {what}, rule at least {limit(space)}", False)

    # the kit's deck counts a run from one database unit over the rule's length
    search = SEARCH_FACTOR * tech.nm(rule.table)
    pairs = metal.separation_check(wide, search, min_projection=tech.nm(rule.table + "_cr") + 1)
    if pairs.is_empty():
        text = (f"no space under {um(search)} um beside a {what} along a run above {limit(run)}, "
                f"rule at least {limit(space)}, margin over {um(search - tech.nm(rule.table))} um")
        return Finding(cell.name, rule.name, text, False)
    least = min(pair.distance() for pair in pairs.each())
    margin = least - tech.nm(rule.table)
    text = (f"least space {um(least)} um beside a {what} along a run above {limit(run)}, "
            f"rule at least {limit(space)}, margin {um(margin)} um")
    return Finding(cell.name, rule.name, text, margin < 0)


# one layout

def known_layers(layout, tech):
    named = set(tech.layers.values())
    unknown = sorted(f"{info.layer}/{info.datatype}" for info in (layout.get_info(index) for index in layout.layer_indexes())
                     if (info.layer, info.datatype) not in named)
    if unknown:
        raise RulesError(f"layers {', '.join(unknown)} are not in the kit's layer map")


def measure(path, tech=None, cell=None):
    """The findings of one GDS, one for each rule."""
    tech = tech or technology()
    try:
        layout, cell = load(path, cell)
    except LayoutError as error:
        raise RulesError(str(error)) from error
    if cell.bbox().empty():
        raise RulesError(f"{path}: top cell {cell.name} is empty")
    known_layers(layout, tech)
    return [tie_rule(layout, cell, tech)] + [wide_rule(layout, cell, tech, rule) for rule in WIDE_RULES]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m aldlay.rules", description="LU.b and wide-line spacing of GDS layouts.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to measure in every file (default: the only top cell)")
    options = parser.parse_args(arguments)
    try:
        tech = technology()
    except KitError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in options.gds:
        try:
            findings = measure(path, tech, options.cell)
        except (RulesError, KitError) as error:
            print(f"rules: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(finding.line() for finding in findings))
        if any(finding.violation for finding in findings):
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
