"""Planted layouts for aldlay.rules, each with its answer known by construction (nm).

As a script it writes a few of them as a scratch sign-off project for the kit's own deck:
python tests/cases/kit_rule_layouts.py FOLDER, then `signoff run signoff/primitives.toml --only drc`
inside FOLDER with a copy of signoff/primitives.limits.toml beside the configuration.
"""

import sys
from pathlib import Path

from aldlay import draw
from aldlay.tech import technology

TIE = 500  # tie width
PSD_OVERHANG = 180  # pSD.c


class Sketch:
    def __init__(self, name, tech=None):
        self.tech = tech or technology()
        self.layout = draw.new_layout()
        self.cell = self.layout.create_cell(name)

    def box(self, name, box, purpose="drawing"):
        draw.rect(self.cell, self.tech, name, box, purpose)

    def tie(self, box, contacted=True):
        """A P+ substrate tie: Activ under pSD, with contacts and Metal1 unless contacted is False."""
        self.box("Activ", box)
        self.box("pSD", draw.grow(box, PSD_OVERHANG))
        if contacted:
            placed = draw.cuts(self.cell, self.tech, "Cont", draw.grow(box, -self.tech.nm("Cnt_c")))
            self.box("Metal1", draw.grow(placed, self.tech.nm("M1_c1")))

    def ring(self, inner):
        """A closed P+ ring of TIE width around the box inner."""
        left, bottom, right, top = inner
        for side in ((left - TIE, bottom - TIE, right + TIE, bottom), (left - TIE, top, right + TIE, top + TIE),
                     (left - TIE, bottom, left, top), (right, bottom, right + TIE, top)):
            self.tie(side)

    def n_plus(self, box):
        self.box("Activ", box)

    def write(self, path):
        draw.write(self.layout, path)
        return path


# LU.b

def tie_strip(distance, name="tie_strip", near=600):
    """An N+ area beside a contacted tie of its own height; its near edge is near and its far edge
    distance from the tie."""
    sketch = Sketch(name)
    sketch.tie((-TIE, 0, 0, 4000))
    sketch.n_plus((near, 0, distance, 4000))
    return sketch


def ringed_square(side, gap=500, name="ringed_square"):
    """An N+ square inside a closed ring at gap; its centre is side / 2 + gap from the ring."""
    sketch = Sketch(name)
    sketch.n_plus((0, 0, side, side))
    sketch.ring((-gap, -gap, side + gap, side + gap))
    return sketch


def three_ties(name="three_ties"):
    """Two ties with their inner corners at (-12, -9) and (12, -9) um and one whose lower edge holds
    (0, 15) um. All three are 15 um from the origin, which lies inside the N+ area, and no point of
    the area's edge is farther than about 14.3 um from a tie."""
    sketch = Sketch(name)
    sketch.n_plus((-11000, -8000, 11000, 8000))
    sketch.tie((-13000, -10000, -12000, -9000))
    sketch.tie((12000, -10000, 13000, -9000))
    sketch.tie((-500, 15000, 500, 16000))
    return sketch


def between_ties(length, gap=1000, name="between_ties"):
    """An N+ strip between two ties of its own height at gap; its worst points lie on the line
    halfway between them, length / 2 + gap from each, the middles of its long edges among them."""
    sketch = Sketch(name)
    sketch.n_plus((0, 0, length, 2000))
    sketch.tie((-gap - TIE, 0, -gap, 2000))
    sketch.tie((length + gap, 0, length + gap + TIE, 2000))
    return sketch


def two_areas(first, second, name="two_areas"):
    """Two N+ areas, each beside its own tie, drawn in the order given; far edges at first and
    second from their ties, the second area 30 um above the first."""
    sketch = Sketch(name)
    for offset, distance in ((0, first), (30000, second)):
        sketch.tie((-TIE, offset, 0, offset + 2000))
        sketch.n_plus((600, offset, distance, offset + 2000))
    return sketch


# wide lines

def wide_line(metal, width, gap, run, length=None, neighbour=None, name="wide_line"):
    """A line of width and length (twice the run unless given) on metal, and below it a neighbour
    line at gap whose length is run, both starting at x = 0."""
    sketch = Sketch(name)
    length = length or 2 * run
    sketch.box(metal, (0, 0, length, width))
    neighbour = neighbour or (2000 if metal == "TopMetal2" else 300)
    sketch.box(metal, (0, -gap - neighbour, run, -gap))
    return sketch


def two_gaps(first, second, metal="Metal1", width=310, run=2000, name="two_gaps"):
    """One wide line with a neighbour below at first and another above at second."""
    sketch = Sketch(name)
    sketch.box(metal, (0, 0, run, width))
    sketch.box(metal, (0, -first - 300, run, -first))
    sketch.box(metal, (0, width + second, run, width + second + 300))
    return sketch


# scratch project for the kit's deck

SCRATCH = {
    "lub_far": lambda: tie_strip(20010, "lub_far"),
    "lub_near": lambda: tie_strip(19990, "lub_near"),
    "lub_ring_far": lambda: ringed_square(39020, name="lub_ring_far"),
    "lub_apart": lambda: tie_strip(22010, "lub_apart", near=20010),
    "m1e_narrow": lambda: wide_line("Metal1", 310, 215, 2000, name="m1e_narrow"),
    "m1e_wide": lambda: wide_line("Metal1", 310, 225, 2000, name="m1e_wide"),
    "m1e_two_wide": lambda: wide_line("Metal1", 310, 215, 2000, neighbour=400, name="m1e_two_wide"),
}


def scratch(folder):
    folder = Path(folder)
    for name, make in SCRATCH.items():
        make().write(folder / "build" / f"{name}.gds")
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        (folder / "cells" / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    names = ", ".join(f'"{name}"' for name in SCRATCH)
    (folder / "signoff" / "primitives.toml").write_text(
        f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [{names}]\n'
        'layout = "build/{cell}.gds"\nschematic = "cells/{cell}.spice"\n')


if __name__ == "__main__":
    scratch(sys.argv[1])
