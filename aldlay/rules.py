"""Our own measurement of LU.b and the wide-line spacing rules on a built layout.

LU.b is found by branch and bound over pieces of the N+ area, because its farthest point from a
contacted P+ tie can lie inside the area. The wide-line rules take the least space beside the wide
part of a metal, which is found as the kit's deck finds it.
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from .tech import DBU, KitError, technology
from .wiring import LayoutError, load, region

TOLERANCE_NM = 1.0
FLOOR_NM = 0.01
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


def reach(points):
    """The distance from the centre of each piece to its farthest corner, from corners()."""
    return np.sqrt(((points[:, :4, :] - points[:, 4:, :]) ** 2).sum(axis=2)).max(axis=1)


def bounds(pieces, edges):
    """For each piece, the largest distance at its corners and centre (a point that really lies
    that far), where that point is, and an upper bound of the distance over the whole piece."""
    points = corners(pieces)
    radius = reach(points)
    count = len(pieces)
    found = np.empty(count)
    where = np.empty((count, 2))
    upper = np.empty(count)
    for group in tiles(points, radius):
        near = nearby(points[group], edges)
        step = max(1, CHUNK // (5 * len(near)))
        for first in range(0, len(group), step):
            rows = group[first:first + step]
            block = points[rows]
            table = distances(block.reshape(-1, 2), near).reshape(len(block), 5, len(near))
            nearest = table.min(axis=2)
            best = nearest.argmax(axis=1)
            index = np.arange(len(block))
            found[rows] = nearest[index, best]
            where[rows] = block[index, best]

            # the distance to one edge is convex, so its largest value over a piece is at a corner
            convex = table[:, :4, :].max(axis=1).min(axis=1)
            upper[rows] = np.minimum(convex, nearest[:, 4] + radius[rows])
    return found, where, upper


def tiles(points, radius):
    """The pieces grouped by square tiles of their centres, eight median piece radii a side."""
    centres = points[:, 4, :]
    size = max(8 * float(np.median(radius)), 1.0)
    keys = np.floor((centres - centres.min(axis=0)) / size).astype(np.int64)
    order = np.lexsort((keys[:, 1], keys[:, 0]))
    keys = keys[order]
    starts = np.flatnonzero(np.r_[True, (keys[1:] != keys[:-1]).any(axis=1)])
    return np.split(order, starts[1:])


def nearby(points, edges):
    """The edges that can be nearest to some point in the bounding box of points.

    No point of the box is farther from the ties than the bound below, so an edge whose distance
    from the box centre is more than that bound plus the box's half diagonal is never nearest."""
    low, high = points.reshape(-1, 2).min(axis=0), points.reshape(-1, 2).max(axis=0)
    centre, half = (low + high) / 2, float(np.hypot(*(high - low))) / 2
    box = np.array([[low[0], low[1]], [high[0], low[1]], [low[0], high[1]], [high[0], high[1]], centre])
    table = distances(box, edges)
    bound = table[:4].max(axis=0).min()
    return edges[table[4] <= bound + half]


def halves(pieces, across):
    """Each piece cut in two, across its width (a line from the middle of its bottom edge to the
    middle of its top edge) or across its height; the first halves of all pieces come first."""
    low, high, left0, right0, left1, right1 = pieces.T
    if across:
        middle0, middle1 = (left0 + right0) / 2, (left1 + right1) / 2
        return np.concatenate([
            np.stack([low, high, left0, middle0, left1, middle1], axis=1),
            np.stack([low, high, middle0, right0, middle1, right1], axis=1),
        ])
    middle, left, right = (low + high) / 2, (left0 + left1) / 2, (right0 + right1) / 2
    return np.concatenate([
        np.stack([low, middle, left0, right0, left, right], axis=1),
        np.stack([middle, high, left, right, left1, right1], axis=1),
    ])


def farthest(area, ties, limit=None, tolerance=TOLERANCE_NM, floor=FLOOR_NM, piece_limit=None):
    """The largest distance in nm from a point of area to ties, and that point.

    No point of the area lies more than tolerance farther than the value returned. Given a limit,
    the search goes on where a piece could still lie beyond it, until the piece is within floor of
    its centre, so a verdict against the limit is good to floor."""
    piece_limit = piece_limit or PIECE_LIMIT
    edges = segments(ties)
    pieces = trapezoids(area)
    if not len(edges):
        raise RulesError("no tie edges to measure from")
    found, where, upper = bounds(pieces, edges)
    best, seen = -1.0, len(pieces)
    while True:
        top = int(found.argmax())
        if found[top] > best:
            best, best_point = float(found[top]), tuple(float(value) for value in where[top])
        keep = upper > best + tolerance
        if limit is not None and best <= limit:
            keep |= (upper > limit) & (reach(corners(pieces)) > floor)
        pieces, upper = pieces[keep], upper[keep]
        if not len(pieces):
            return best, best_point

        # Cut each piece both ways and keep the cut whose halves have the lower bounds. Between
        # two parallel ties only a cut along them tightens the bound, so a piece may stay long.
        seen += 4 * len(pieces)
        if seen > piece_limit:
            raise RulesError(f"the worst point was not bounded within {tolerance:g} nm in {piece_limit} pieces")
        count = len(pieces)
        cuts = [halves(pieces, across) for across in (True, False)]
        results = [bounds(cut, edges) for cut in cuts]
        worse = [np.maximum(result[2][:count], result[2][count:]) for result in results]
        better = [np.minimum(result[2][:count], result[2][count:]) for result in results]
        low, high, left0, right0, left1, right1 = pieces.T
        wide = np.maximum(right0 - left0, right1 - left1) > high - low
        same = worse[0] == worse[1]
        across = (worse[0] < worse[1]) | (same & (better[0] < better[1])) | (same & (better[0] == better[1]) & wide)

        take = np.concatenate([across, across])
        pieces = np.where(take[:, None], cuts[0], cuts[1])
        found = np.where(take, results[0][0], results[1][0])
        where = np.where(take[:, None], results[0][1], results[1][1])
        upper = np.where(take, results[0][2], results[1][2])


def tie_rule(layout, cell, tech):
    activ, implant, well, contact = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell", "Cont"))
    blocks = [region(layout, cell, tech, name, "block") for name in ("nSD", "PWell")]

    # as in the kit's deck, Activ under nSD.block is not N+ and PWell.block holds no substrate
    no_substrate = well + blocks[1]
    n_plus = activ - implant - blocks[0] - no_substrate
    ties = (activ & implant) - no_substrate
    contacted = ties.interacting(contact & ties)
    rule = tech.rule(TIE_RULE)

    if n_plus.is_empty():
        return Finding(cell.name, "LU.b", f"no N+ area outside NWell, rule at most {limit(rule)}", False)
    if contacted.is_empty():
        return Finding(cell.name, "LU.b", f"N+ area outside NWell and no contacted P+ tie, rule at most {limit(rule)}", True)
    distance, (x, y) = farthest(n_plus, contacted.merged(), limit=rule * 1000)
    margin = rule * 1000 - distance
    text = (f"worst N+ point at ({um(x)}, {um(y)}) is {um(distance)} um from a contacted P+ tie, "
            f"rule at most {limit(rule)}, margin {um(margin)} um")
    return Finding(cell.name, "LU.b", text, margin < 0)


# wide-line spacing

def wide_rule(layout, cell, tech, rule):
    space, width, run = (tech.rule(rule.table + suffix) for suffix in ("", "_w", "_cr"))
    space_nm = tech.nm(rule.table)
    metal = region(layout, cell, tech, rule.metal)
    base = metal - region(layout, cell, tech, rule.exclude) if rule.exclude else metal
    half = tech.nm(rule.table + "_w") // 2
    wide = base.sized(-half).sized(half)
    what = f"{rule.metal} line wider than {limit(width)}"
    if wide.is_empty():
        return Finding(cell.name, rule.name, f"no {what}, rule at least {limit(space)}", False)

    # The kit's deck counts a run from one database unit over the rule's length. Its check is
    # shielded, which drops every pair whose far side is wide too (two wide lines, or a notch in
    # one), so we measure unshielded.
    search = SEARCH_FACTOR * space_nm
    pairs = metal.separation_check(wide, search, min_projection=tech.nm(rule.table + "_cr") + 1, shielded=False)
    if pairs.is_empty():
        text = (f"no space under {um(search)} um beside a {what} along a run above {limit(run)}, "
                f"rule at least {limit(space)}, margin over {um(search - space_nm)} um")
        return Finding(cell.name, rule.name, text, False)
    least = min(pair.distance() for pair in pairs.each())
    margin = least - space_nm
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
    if abs(layout.dbu - DBU) > 1e-12:
        raise RulesError(f"{path}: database unit {layout.dbu:g} um, not the kit's {DBU:g} um")
    shapes = (item.shape() for index in layout.layer_indexes() for item in cell.begin_shapes_rec(index).each())
    if all(shape.is_text() for shape in shapes):
        raise RulesError(f"{path}: top cell {cell.name} holds no shapes")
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
