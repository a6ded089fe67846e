import math
import os
import random
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import draw, mirror, mos, pair, switch
from aldlay import ring as ring_drawing
from aldlay.ringcheck import CONTACT_GAP_UM, RingError, judge, main
from aldlay.wiring import region

ROOT = Path(__file__).parent.parent
SIZE, SPACE, EDGE = 160, 180, 170  # nm: contact, space between contacts, first contact from the end
SPARSE = 1000  # space at a 1.16 um ring pitch, where only the fixed gap limit can fail
BAND = 500
TIE_PITCH = "0.340 um tie pitch"
RING_PITCH = "0.360 um ring pitch"

# Both sides of the hull are 0.5 um plus a whole number of 0.34 um pitches, and the contacts of
# a side at 1.16 um still end within 1 um of its corners.
HULL = (0, 0, 19200, 15120)
CLEAN = "pin VSS, 196 contacts, largest gap 0.180 um on the bottom side, ring pitch 0.360 um: ok"


def um(box):
    return " ".join(f"{value / 1000:.3f}" for value in box)


class Sketch:
    """Ties, contacts and metal in one cell, meaningful to the check but not DRC clean."""

    def __init__(self, tech, name="rings"):
        self.tech, self.layout = tech, draw.new_layout()
        self.cell = self.layout.create_cell(name)

    def box(self, name, box, purpose="drawing"):
        draw.rect(self.cell, self.tech, name, box, purpose)

    def label(self, metal, name, x, y):
        self.cell.shapes(draw.layer_index(self.layout, self.tech, metal, "text")).insert(db.Text(name, x, y))

    def tie(self, box, implant):
        self.box("Activ", box)
        if implant == "P+":
            self.box("pSD", box)
        else:
            self.box("NWell", draw.grow(box, 300))

    def contact(self, along, across, axis):
        low, high = across
        self.box("Cont", (along, low, along + SIZE, high) if axis == "x" else (low, along, high, along + SIZE))

    def pin(self, box, name, metal):
        """name on metal over the middle of box, reached from Metal1 through Via1 for Metal2"""
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        if metal == "Metal2":
            self.box("Via1", (x - 95, y - 95, x + 95, y + 95))
            self.box("Metal2", (x - 200, y - 200, x + 200, y + 200))
        self.label(metal, name, x, y)

    def write(self, path):
        draw.write(self.layout, path)
        return path


def walk(low, high, gaps=None, first=EDGE, space=SPACE):
    """Contact starts from low + first, space apart, with gaps[i] nm after contact i instead."""
    gaps = gaps or {}
    starts, start = [], low + first
    while start + SIZE <= high - EDGE:
        starts.append(start)
        start += SIZE + gaps.get(len(starts) - 1, space)
    return starts


def ring(sketch, hull=HULL, implant="P+", drop=(), gaps=None, first=None, space=None, label="VSS", metal="Metal1"):
    """A ring of four sides of width BAND with a contact line along the middle of each side.

    gaps, first and space map a side to its arguments for walk. Rows run along the whole bottom
    and top sides, so they hold the corner contacts, and columns hold only those between them."""
    gaps, first, space = gaps or {}, first or {}, space or {}
    left, bottom, right, top = hull
    sides = {"bottom": (left, bottom, right, bottom + BAND), "top": (left, top - BAND, right, top),
             "left": (left, bottom + BAND, left + BAND, top - BAND), "right": (right - BAND, bottom + BAND, right, top - BAND)}
    for side, box in sides.items():
        if side in drop:
            continue
        sketch.tie(box, implant)
        sketch.box("Metal1", box)
        if label:
            sketch.pin(box, label, metal)
        steps = (gaps.get(side), first.get(side, EDGE), space.get(side, SPACE))
        if side in ("bottom", "top"):
            for x in walk(left, right, *steps):
                sketch.contact(x, (box[1] + 170, box[1] + 330), "x")
        else:
            for y in walk(bottom, top, *steps):
                if box[1] <= y and y + SIZE <= box[3]:
                    sketch.contact(y, (box[0] + 170, box[0] + 330), "y")
    return sketch


def strip(sketch, box=(0, 0, HULL[2], BAND), implant="P+", gaps=None, first=EDGE, space=SPACE, contacts=True, label="VSS"):
    sketch.tie(box, implant)
    sketch.box("Metal1", box)
    if label:
        sketch.pin(box, label, "Metal1")
    if contacts:
        for x in walk(box[0], box[2], gaps, first, space):
            sketch.contact(x, (box[1] + 170, box[1] + 330), "x")
    return sketch


def spaced(sketch, spaces, left=0, bottom=0):
    """A strip along x that ends EDGE past its contacts, with spaces[i] nm after contact i."""
    starts = [left + EDGE]
    for space in spaces:
        starts.append(starts[-1] + SIZE + space)
    strip(sketch, (left, bottom, starts[-1] + SIZE + EDGE, bottom + BAND), contacts=False)
    for x in starts:
        sketch.contact(x, (bottom + 170, bottom + 330), "x")
    return sketch


def check(tech, tmp_path, *drawers, rings=None, **options):
    sketch = Sketch(tech)
    for drawer in drawers:
        drawer(sketch)
    return judge(sketch.write(tmp_path / "rings.gds"), rings=rings, **options)


def lines(result):
    return result.lines()[:-1]


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "aldlay.ringcheck", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


# Closed rings and their sides


@pytest.mark.parametrize("implant", ["P+", "N+"])
def test_closed_ring(tech, tmp_path, implant):
    path = ring(Sketch(tech), implant=implant).write(tmp_path / "ring.gds")
    result = judge(path, rings=1)
    assert result.lines() == [f"ring {implant} {um(HULL)} um: {CLEAN}",
                              "ringcheck rings: 1 closed ring (1 expected), 0 open rings, 0 tie strips, 0 findings"]
    done = run(path, "--rings", 1)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == result.lines()


@pytest.mark.parametrize("side, box", [("bottom", "0.000 0.500 19.200 15.120"), ("top", "0.000 0.000 19.200 14.620"),
                                       ("left", "0.000 0.000 19.200 15.120"), ("right", "0.000 0.000 19.200 15.120")])
def test_side_dropped(tech, tmp_path, side, box):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, drop=(side,)))
    assert lines(result) == [f"ring P+ {box} um: not closed"]
    assert result.findings == 1 and result.closed == 0
    assert main([str(tmp_path / "rings.gds")]) == 1


@pytest.mark.parametrize("drop, rings, summary", [
    (("left", "right"), 1, "0 closed rings (1 expected), 0 open rings, 2 tie strips, 1 finding: 0 closed rings, 1 expected"),
    ((), 2, "1 closed ring (2 expected), 0 open rings, 0 tie strips, 1 finding: 1 closed ring, 2 expected"),
    ((), 0, "1 closed ring (0 expected), 0 open rings, 0 tie strips, 1 finding: 1 closed ring, 0 expected"),
])
def test_ring_count(tech, tmp_path, drop, rings, summary):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, drop=drop), rings=rings)
    assert result.lines()[-1] == f"ringcheck rings: {summary}"
    assert all(line.endswith(": ok") for line in lines(result))


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_missing_contact(tech, tmp_path, side):
    """One contact left out of a side at 0.34 um gives a gap of 0.52 um, within the fixed limit."""
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={side: {20: SIZE + 2 * SPACE}}))
    assert lines(result) == [f"ring P+ {um(HULL)} um: largest gap 0.520 um on the {side} side over the {RING_PITCH}"]
    assert result.findings == 1
    assert SIZE + 2 * SPACE < CONTACT_GAP_UM * 1000


@pytest.mark.parametrize("gap", [1000, 1005])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_gap_on_a_side(tech, tmp_path, side, gap):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={side: {5: gap}}, space={side: SPARSE}), ring_pitch=1.16)
    [line] = lines(result)
    if gap == 1000:
        assert line.endswith(f"largest gap 1.000 um on the {side} side, ring pitch 1.160 um: ok")
    else:
        assert line.endswith(f"um: largest gap 1.005 um on the {side} side over 1.000 um")
    assert result.findings == (gap > 1000)


@pytest.mark.parametrize("gap", [1000, 1005])
def test_gap_at_the_corner(tech, tmp_path, gap):
    """With the bottom row starting gap in from the corner, neither the left nor the right side
    holds a bottom corner contact, so their columns start 1 um up to stay within the fixed limit."""
    sparse = dict.fromkeys(("bottom", "top", "left", "right"), SPARSE)
    result = check(tech, tmp_path, lambda sketch: ring(sketch, first={"bottom": gap, "left": 1000, "right": 1000}, space=sparse), ring_pitch=1.16)
    [line] = lines(result)
    expected = "um: largest gap 1.005 um on the bottom side over 1.000 um" if gap > 1000 else "largest gap 1.000 um on the bottom side, ring pitch 1.160 um: ok"
    assert line.endswith(expected)


@pytest.mark.parametrize("space, pitch, gaps, finding", [
    (SPACE, 0.36, {10: 520, 30: 860}, f"largest gap 0.860 um on the top side over the {RING_PITCH}"),
    (SPACE, 0.36, {10: 860, 30: 520}, f"largest gap 0.860 um on the top side over the {RING_PITCH}"),
    (SPARSE, 1.16, {3: 1005, 10: 1100}, "largest gap 1.100 um on the top side over 1.000 um"),
    (SPARSE, 1.16, {3: 1100, 10: 1005}, "largest gap 1.100 um on the top side over 1.000 um"),
])
def test_largest_of_two_gaps(tech, tmp_path, space, pitch, gaps, finding):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={"top": gaps}, space={"top": space}), ring_pitch=pitch)
    assert lines(result) == [f"ring P+ {um(HULL)} um: {finding}"]


def test_gap_over_both_limits(tech, tmp_path):
    """Reported once, against the pitch, which is the smaller limit."""
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={"left": {20: 1200}}))
    assert lines(result) == [f"ring P+ {um(HULL)} um: largest gap 1.200 um on the left side over the {RING_PITCH}"]
    assert result.findings == 1


def even_hull(pitch):
    """Rows 0.7 um and columns 0.5 um plus a whole number of pitches (nm) long, so a gap in a row up
    to 0.2 um over the pitch still leaves its last contact in the corner."""
    return (0, 0, 700 + 19 * pitch, 500 + 15 * pitch)


@pytest.mark.parametrize("pitch, gap, verdict", [
    (1.0, 1000, "largest gap 1.000 um on the top side, ring pitch 1.000 um: ok"),
    (1.0, 1005, "um: largest gap 1.005 um on the top side over 1.000 um"),
    (0.995, 995, "largest gap 0.995 um on the top side, ring pitch 0.995 um: ok"),
    (0.995, 1000, "um: largest gap 1.000 um on the top side over the 0.995 um ring pitch"),
], ids=["limits equal, at them", "limits equal, past them", "pitch the smaller, at it", "pitch the smaller, past it"])
def test_smaller_limit_named(tech, tmp_path, pitch, gap, verdict):
    """At equal limits the fixed one is named, and a pitch under 1 um is named where it is the smaller."""
    step = round(pitch * 1000)
    sparse = dict.fromkeys(("bottom", "top", "left", "right"), step - SIZE)
    result = check(tech, tmp_path, lambda sketch: ring(sketch, even_hull(step), gaps={"top": {5: gap}}, space=sparse), ring_pitch=pitch)
    [line] = lines(result)
    assert line.endswith(verdict)
    assert result.findings == (gap > step)


def test_two_sides_over_their_pitch(tech, tmp_path):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={"right": {20: 520}, "bottom": {30: 860}}))
    assert lines(result) == [f"ring P+ {um(HULL)} um: largest gap 0.860 um on the bottom side over the {RING_PITCH}; "
                             f"largest gap 0.520 um on the right side over the {RING_PITCH}"]
    assert result.findings == 2


SIDE_BY_SIDE = [HULL, (25000, 0, 44200, 15120)]
NESTED = [(0, 0, 29400, 25320), (5100, 5100, 24300, 20220)]


@pytest.mark.parametrize("hulls", [SIDE_BY_SIDE, NESTED], ids=["side by side", "nested"])
@pytest.mark.parametrize("bad", [0, 1])
def test_each_ring_its_own_gap(tech, tmp_path, hulls, bad):
    spaces = [SPACE, SPACE]
    spaces[bad] = 520
    drawers = [lambda sketch, hull=hull, space=space: ring(sketch, hull, gaps={"bottom": {20: space}}) for hull, space in zip(hulls, spaces)]
    result = check(tech, tmp_path, *drawers, rings=2)
    assert result.findings == 1
    for index, (line, hull) in enumerate(zip(lines(result), hulls)):
        assert line.startswith(f"ring P+ {um(hull)} um: ")
        if index == bad:
            assert line.endswith(f": largest gap 0.520 um on the bottom side over the {RING_PITCH}")
        else:
            assert line.endswith("largest gap 0.180 um on the bottom side, ring pitch 0.360 um: ok")


@pytest.mark.parametrize("larger", [0, 1])
def test_two_rings_over_the_pitch(tech, tmp_path, larger):
    """Gaps 0.16 and 0.24 um over the ring pitch, in both orders, each reported on its own ring."""
    spaces = [520, 520]
    spaces[larger] = 600
    drawers = [lambda sketch, hull=hull, space=space: ring(sketch, hull, gaps={"left": {20: space}}) for hull, space in zip(SIDE_BY_SIDE, spaces)]
    result = check(tech, tmp_path, *drawers, rings=2)
    assert result.findings == 2
    assert lines(result) == [f"ring P+ {um(hull)} um: largest gap {space / 1000:.3f} um on the left side over the {RING_PITCH}"
                             for hull, space in zip(SIDE_BY_SIDE, spaces)]


# Rings drawn at another pitch


def wide_pitch_ring(tech, tmp_path, pitch, lost=False):
    """A P+ ring drawn at pitch um, with the middle contact of its top run taken out if lost."""
    layout = draw.new_layout()
    cell = layout.create_cell("wide_pitch")
    drawn = ring_drawing.draw_ring(cell, "p", (0, 0, 7.3, 3.15), pitch=pitch)
    if lost:
        top = db.Box(*drawn.sides["top"])
        contacts = cell.shapes(draw.layer_index(layout, tech, "Cont"))
        on_top = [shape for shape in contacts.each() if top.contains(shape.box.center())]
        contacts.erase(min(on_top, key=lambda shape: abs(shape.box.center().x - top.center().x)))
    path = tmp_path / "wide_pitch.gds"
    draw.write(layout, path)
    return path


def test_ring_judged_at_the_pitch_it_is_drawn_at(tech, tmp_path):
    path = wide_pitch_ring(tech, tmp_path, 0.6)
    ok = "ring P+ -0.930 -0.930 8.230 4.080 um: pin VSS, 46 contacts, largest gap 0.440 um on the bottom side, ring pitch 0.600 um: ok"
    assert lines(judge(path, ring_pitch=0.6)) == [ok]
    done = run(path, "--rings", 1, "--ring-pitch", 0.6)
    assert done.returncode == 0 and done.stdout.splitlines()[0] == ok

    # at the default pitch its regular gaps are lost contacts
    assert lines(judge(path)) == [f"ring P+ -0.930 -0.930 8.230 4.080 um: largest gap 0.440 um on the bottom side over the {RING_PITCH}; "
                                  f"largest gap 0.440 um on the top side over the {RING_PITCH}; largest gap 0.440 um on the left side over the {RING_PITCH}; "
                                  f"largest gap 0.440 um on the right side over the {RING_PITCH}"]
    assert run(path, "--rings", 1).returncode == 1


def test_lost_contact_at_a_wider_pitch(tech, tmp_path):
    path = wide_pitch_ring(tech, tmp_path, 0.6, lost=True)
    assert lines(judge(path, ring_pitch=0.6)) == ["ring P+ -0.930 -0.930 8.230 4.080 um: largest gap 1.040 um on the top side over the 0.600 um ring pitch"]
    assert run(path, "--ring-pitch", 0.6).returncode == 1


REFUSED_PITCHES = {
    "under the least": (0.355, r"ring contact pitch 0.355 um is under the minimum 0.36 um"),
    "over the largest": (1.165, r"ring contact pitch 1.165 um leaves gaps over the ring check's 1 um \(largest pitch 1.16 um\)"),
    "off the grid": (0.3625, r"ring contact pitch 0.3625 um is off the 5 nm grid"),
    "zero": (0.0, r"ring contact pitch 0 um is under the minimum 0.36 um"),
    "negative": (-0.36, r"ring contact pitch -0.36 um is under the minimum 0.36 um"),
    "nan": (math.nan, r"ring contact pitch nan must be a finite number in um"),
    "infinity": (math.inf, r"ring contact pitch inf must be a finite number in um"),
}


@pytest.mark.parametrize("pitch, message", REFUSED_PITCHES.values(), ids=REFUSED_PITCHES.keys())
def test_refused_ring_pitch(tech, tmp_path, pitch, message):
    path = ring(Sketch(tech)).write(tmp_path / "ring.gds")
    with pytest.raises(RingError, match=message):
        judge(path, ring_pitch=pitch)
    done = run(path, "--ring-pitch", pitch)
    assert done.returncode == 2 and not done.stdout
    assert done.stderr.startswith("ringcheck: ring contact pitch")


@pytest.mark.parametrize("text", ["wide", "", "0.36um"])
def test_ring_pitch_that_is_no_number(tech, tmp_path, text):
    path = ring(Sketch(tech)).write(tmp_path / "ring.gds")
    done = run(path, "--ring-pitch", text)
    assert done.returncode == 2 and not done.stdout
    assert "argument --ring-pitch: invalid float value" in done.stderr


def make_rings(*variables):
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "rings", "RING_CELLS=ring_p_nmos mos_nhv_w05", *variables], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_make_passes_a_ring_pitch_per_cell():
    assert "--ring-pitch" not in make_rings()
    command = make_rings("RING_PITCH_ring_p_nmos=0.6")
    assert "build/gds/ring_p_nmos.gds --rings 1 --ring-pitch 0.6 ||" in command
    assert "build/gds/mos_nhv_w05.gds --rings 0  ||" in command


# Tie strips


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("gap", [340, 345])
def test_strip_end_gap(tech, tmp_path, end, gap):
    length = gap + 20 * SIZE + 19 * SPACE + EDGE
    first = gap if end == "left" else EDGE

    def drawer(sketch):
        strip(sketch, (0, 0, length, BAND), contacts=False)
        for index in range(20):
            sketch.contact(first + index * (SIZE + SPACE), (170, 330), "x")

    [line] = lines(check(tech, tmp_path, drawer))
    assert line.startswith(f"strip P+ 0.000 0.000 {length / 1000:.3f} 0.500 um: ")
    assert line.endswith(f"um: largest gap 0.345 um on the strip over the {TIE_PITCH}" if gap > 340 else "largest gap 0.340 um, tie pitch 0.340 um: ok")


@pytest.mark.parametrize("gap", [340, 345])
def test_gap_at_the_pitch(tech, tmp_path, gap):
    [line] = lines(check(tech, tmp_path, lambda sketch: spaced(sketch, [SPACE] * 20 + [gap] + [SPACE] * 20)))
    assert line.endswith(f"um: largest gap 0.345 um on the strip over the {TIE_PITCH}" if gap > 340 else "largest gap 0.340 um, tie pitch 0.340 um: ok")


@pytest.mark.parametrize("gap", [360, 365])
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_gap_at_the_pitch(tech, tmp_path, side, gap):
    [line] = lines(check(tech, tmp_path, lambda sketch: ring(sketch, gaps={side: {20: gap}})))
    expected = f"um: largest gap 0.365 um on the {side} side over the {RING_PITCH}" if gap > 360 else f"largest gap 0.360 um on the {side} side, ring pitch 0.360 um: ok"
    assert line.endswith(expected)


@pytest.mark.parametrize("spaces", [[SPACE] * 20 + [500] + [SPACE] * 20, [500] * 41, [SPACE] * 10 + [500] * 10, [500] * 10 + [SPACE] * 10],
                         ids=["one long step", "regular long steps", "long steps last", "long steps first"])
def test_steps_of_the_contacts_found_do_not_count(tech, tmp_path, spaces):
    """However often the long step comes, the strip is held to the pitch that its tie is drawn at."""
    [line] = lines(check(tech, tmp_path, lambda sketch: spaced(sketch, spaces)))
    assert line.endswith(f"um: largest gap 0.500 um on the strip over the {TIE_PITCH}")


@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("offset", [(0, 2000), (10000, 0)], ids=["stacked", "in a row"])
def test_two_strips_over_the_pitch(tech, tmp_path, offset, larger):
    """Gaps 0.18 and 0.26 um over the pitch, in both orders, each reported on its own strip."""
    spaces = [520, 520]
    spaces[larger] = 600
    drawers = [lambda sketch, index=index, space=space: spaced(sketch, [SPACE] * 10 + [space] + [SPACE] * 10, offset[0] * index, offset[1] * index)
               for index, space in enumerate(spaces)]
    result = check(tech, tmp_path, *drawers)
    assert result.findings == 2
    assert [line.split(": ", 1)[1] for line in lines(result)] == [f"largest gap {space / 1000:.3f} um on the strip over the {TIE_PITCH}" for space in spaces]


@pytest.mark.parametrize("offset", [(0, 2000), (10000, 0)], ids=["stacked", "in a row"])
@pytest.mark.parametrize("bad", [0, 1])
def test_each_strip_its_own_gap(tech, tmp_path, offset, bad):
    spaces = [300, 300]
    spaces[bad] = 520
    drawers = [lambda sketch, index=index, space=space: spaced(sketch, [SPACE] * 10 + [space] + [SPACE] * 10, offset[0] * index, offset[1] * index)
               for index, space in enumerate(spaces)]
    result = check(tech, tmp_path, *drawers)
    assert result.findings == 1
    for index, line in enumerate(lines(result)):
        assert line.startswith(f"strip P+ {offset[0] * index / 1000:.3f} {offset[1] * index / 1000:.3f} ")
        if index == bad:
            assert line.endswith(f"um: largest gap 0.520 um on the strip over the {TIE_PITCH}")
        else:
            assert line.endswith("largest gap 0.300 um, tie pitch 0.340 um: ok")


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("length", [840, 850])
def test_strip_of_one_contact(tech, tmp_path, length, rows):
    """A single contact, or a column of them across the strip, is held to the tie pitch too."""
    width = 500 if rows == 1 else 840
    middle = (length - SIZE) // 2

    def single(sketch):
        strip(sketch, (0, 0, length, width), contacts=False)
        for row in range(rows):
            sketch.contact(middle, (170 + 340 * row, 330 + 340 * row), "x")

    [line] = lines(check(tech, tmp_path, single))
    count = "1 contact" if rows == 1 else "2 contacts"
    expected = f"um: largest gap {middle / 1000:.3f} um on the strip over the {TIE_PITCH}" if middle > 340 else f"{count}, largest gap 0.340 um, tie pitch 0.340 um: ok"
    assert line.endswith(expected)


def test_rows_share_their_starts(tech, tmp_path):
    def double(sketch):
        strip(sketch, (0, 0, HULL[2], 840), contacts=False)
        for x in walk(0, HULL[2]):
            sketch.contact(x, (170, 330), "x")
            sketch.contact(x, (510, 670), "x")

    [line] = lines(check(tech, tmp_path, double))
    assert line.endswith("pin VSS, 112 contacts, largest gap 0.180 um, tie pitch 0.340 um: ok")


def test_strip_along_y(tech, tmp_path):
    def upright(sketch):
        sketch.tie((0, 0, 500, 5000), "N+")
        sketch.box("Metal1", (0, 0, 500, 5000))
        sketch.pin((0, 0, 500, 5000), "B", "Metal1")
        for y in walk(0, 5000, {5: 520}):
            sketch.contact(y, (170, 330), "y")

    assert lines(check(tech, tmp_path, upright)) == [f"strip N+ 0.000 0.000 0.500 5.000 um: largest gap 0.520 um on the strip over the {TIE_PITCH}"]


def test_strip_without_contacts(tech, tmp_path):
    result = check(tech, tmp_path, lambda sketch: strip(sketch, contacts=False))
    assert lines(result) == ["strip P+ 0.000 0.000 19.200 0.500 um: no metal reaches a labelled pin; no contacts"]
    assert result.findings == 2


@pytest.mark.parametrize("stub", [True, False])
def test_strip_cut_from_its_bus(tech, tmp_path, stub):
    """R21: the contacts keep their pitch, but only the Metal1 stub wires the tie to the body bus."""
    def bus(sketch):
        strip(sketch, (0, 0, 20000, BAND), label=None)
        sketch.box("Metal1", (20500, -2000, 21500, 2500))
        sketch.pin((20500, -2000, 21500, 2500), "B", "Metal1")
        if stub:
            sketch.box("Metal1", (19800, 0, 20500, 500))

    [line] = lines(check(tech, tmp_path, bus))
    assert line.endswith("pin B, 58 contacts, largest gap 0.290 um, tie pitch 0.340 um: ok" if stub else "um: no metal reaches a labelled pin")


@pytest.mark.parametrize("row", [0, 1])
def test_switch_row_cut_from_the_body_bus(tech, tmp_path, row):
    """R21 on switch_nhv_400 (w=400u l=2u ng=40 in its schematic, two rows in its layout script)."""
    layout = draw.new_layout()
    cell = layout.create_cell("switch_nhv_400")
    array = switch.draw_switch(cell, "sg13_hv_nmos", 400, 2, 10, rows=2)
    tie = db.Box(*array.row.terminals["B"][1]).moved(0, row * array.pitch)
    body = db.Box(*array.terminals["B"][1])
    metal = cell.shapes(draw.layer_index(layout, tech, "Metal1"))
    [stub] = [shape for shape in metal.each() if shape.box.touches(tie) and shape.box.touches(body)]
    metal.erase(stub)
    path = tmp_path / "switch_nhv_400.gds"
    draw.write(layout, path)

    result = judge(path)
    assert result.findings == 1
    for index, line in enumerate(lines(result)):
        assert line.startswith("strip P+ ")
        assert line.endswith("um: no metal reaches a labelled pin" if index == row else "pin B, 141 contacts, largest gap 0.180 um, tie pitch 0.340 um: ok")


@pytest.mark.parametrize("tie", [0, 1])
def test_pair_tie_without_contacts(tech, tmp_path, tie):
    """R21 on pair_nhv_cc: with one body tie bare, its row reaches the other tie only through
    the substrate, which neither DRC nor LVS sees."""
    layout = draw.new_layout()
    cell = layout.create_cell("pair_nhv_cc")
    pair.draw_pair(cell, "sg13_hv_nmos", 2, 2, 4, pattern="ABBA/BAAB")
    cell.flatten(True)

    # P+ strips from the bottom up
    activ, implant = (region(layout, cell, tech, name) for name in ("Activ", "pSD"))
    strips = sorted((activ & implant).merged().each(), key=lambda polygon: polygon.bbox().bottom)
    assert len(strips) == 2
    contacts = cell.shapes(draw.layer_index(layout, tech, "Cont"))
    bare = db.Region(strips[tie])
    erased = [shape for shape in contacts.each() if not db.Region(shape.polygon).inside(bare).is_empty()]
    assert erased
    for shape in erased:
        contacts.erase(shape)
    path = tmp_path / "pair_nhv_cc.gds"
    draw.write(layout, path)

    result = judge(path)
    assert [len(judged.findings) for judged in result.ties] == [2 if index == tie else 0 for index in range(2)]
    assert result.ties[tie].findings == ("no metal reaches a labelled pin", "no contacts")
    assert lines(result)[1 - tie].endswith("um: pin B, 52 contacts, largest gap 0.180 um, tie pitch 0.340 um: ok")


# Pins


def test_ring_without_label(tech, tmp_path):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, label=None))
    assert lines(result) == [f"ring P+ {um(HULL)} um: no metal reaches a labelled pin"]


@pytest.mark.parametrize("via", [True, False])
def test_label_on_metal2(tech, tmp_path, via):
    sketch = ring(Sketch(tech), label="VSS", metal="Metal2")
    if not via:
        sketch.layout.clear_layer(draw.layer_index(sketch.layout, tech, "Via1"))
    [line] = lines(judge(sketch.write(tmp_path / "ring.gds")))
    assert line.endswith(CLEAN if via else "um: no metal reaches a labelled pin")


def test_two_pins_on_one_net(tech, tmp_path):
    def joined(sketch):
        ring(sketch)
        sketch.pin((0, 0, HULL[2], BAND), "GND", "Metal2")

    [line] = lines(check(tech, tmp_path, joined))
    assert line.endswith(CLEAN.replace("pin VSS", "pin GND,VSS"))


def diffusion(sketch):
    """An unimplanted diffusion butted to the ring, contacted to a labelled Metal1."""
    sketch.box("Activ", (5000, -2000, 8000, 0))
    sketch.box("Cont", (6000, -1500, 6160, -1340))
    sketch.box("Metal1", (5900, -1600, 6300, -1200))
    sketch.label("Metal1", "VSS", 6100, -1400)


def substrate(sketch):
    strip(sketch, (0, -2000, HULL[2], -1500))


@pytest.mark.parametrize("neighbour, stray", [(diffusion, ["activ N+ 5.000 -2.000 8.000 0.000 um: Activ without a gate is N+ outside NWell"]),
                                               (substrate, [])], ids=["diffusion", "substrate"])
def test_no_path_but_metal(tech, tmp_path, neighbour, stray):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, label=None), neighbour)
    assert lines(result)[-1] == f"ring P+ {um(HULL)} um: no metal reaches a labelled pin"
    assert [line for line in lines(result) if line.startswith("activ")] == stray
    assert result.findings == 1 + len(stray)


# Shapes that cannot be judged


def test_crossbar(tech, tmp_path):
    def crossbar(sketch):
        ring(sketch)
        sketch.tie((9350, BAND, 9850, HULL[3] - BAND), "P+")

    result = check(tech, tmp_path, crossbar, rings=1)
    assert result.lines() == [f"ring P+ {um(HULL)} um: not a rectangular ring",
                              "ringcheck rings: 1 closed ring (1 expected), 0 open rings, 0 tie strips, 1 finding"]


def test_hull_not_a_rectangle(tech, tmp_path):
    def notched(sketch):
        ring(sketch)
        sketch.tie((HULL[2], 0, HULL[2] + 2000, BAND), "P+")

    assert lines(check(tech, tmp_path, notched)) == ["ring P+ 0.000 0.000 21.200 15.120 um: not a rectangular ring"]


def test_no_tie(tech, tmp_path):
    sketch = Sketch(tech)
    sketch.box("Metal1", (0, 0, 1000, 1000))
    sketch.box("Activ", (0, 2000, 1000, 3000))
    path = sketch.write(tmp_path / "bare.gds")
    assert judge(path).lines() == ["activ N+ 0.000 2.000 1.000 3.000 um: Activ without a gate is N+ outside NWell",
                                   "ringcheck rings: 0 closed rings, 0 open rings, 0 tie strips, 2 findings: no ring and no tie strip"]
    assert main([str(path), "--rings", "0"]) == 1


# Gateless Activ that is no tie of its region


N_OUTSIDE = "Activ without a gate is N+ outside NWell"
P_INSIDE = "Activ without a gate is P+ inside NWell"


def strays(result):
    return [line for line in lines(result) if line.startswith("activ ")]


def test_diffusion_of_each_kind(tech, tmp_path):
    def islands(sketch):
        strip(sketch)
        sketch.box("Activ", (0, 2000, 1000, 2500))
        sketch.box("NWell", (3000, 1700, 6000, 2800))
        sketch.box("Activ", (3500, 2000, 4500, 2500))
        sketch.box("pSD", (3500, 2000, 4500, 2500))

    result = check(tech, tmp_path, islands)
    assert strays(result) == [f"activ N+ 0.000 2.000 1.000 2.500 um: {N_OUTSIDE}", f"activ P+ 3.500 2.000 4.500 2.500 um: {P_INSIDE}"]
    assert result.findings == 2


def test_ties_of_their_region_and_gates_pass(tech, tmp_path):
    def clean(sketch):
        strip(sketch)
        strip(sketch, (0, 2000, HULL[2], 2000 + BAND), implant="N+", label="VDD")
        # a transistor of each kind: its diffusion holds a gate
        sketch.box("Activ", (0, 5000, 2000, 6000))
        sketch.box("GatPoly", (900, 4800, 1100, 6200))
        sketch.box("NWell", (2700, 4700, 5300, 6300))
        sketch.box("Activ", (3000, 5000, 5000, 6000))
        sketch.box("pSD", (3000, 5000, 5000, 6000))
        sketch.box("GatPoly", (3900, 4800, 4100, 6200))

    result = check(tech, tmp_path, clean)
    assert result.findings == 0, "\n".join(result.lines())
    assert strays(result) == []


def test_diffusion_across_the_well_edge(tech, tmp_path):
    def across(sketch):
        strip(sketch)
        sketch.box("NWell", (2000, 1500, 5000, 3500))
        sketch.box("Activ", (1000, 2000, 4000, 2500))

    result = check(tech, tmp_path, across)
    assert strays(result) == [f"activ N+ 1.000 2.000 2.000 2.500 um: {N_OUTSIDE}"]


def without_implant(layout, cell, tech, tie):
    """cell flattened, with the pSD over the box tie cut away"""
    cell.flatten(True)
    index = draw.layer_index(layout, tech, "pSD")
    implant = db.Region(cell.shapes(index)) - db.Region(tie.enlarged(400, 400))
    cell.shapes(index).clear()
    cell.shapes(index).insert(implant)


def p_strips(layout, cell, tech):
    activ, implant, well = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell"))
    return sorted(((activ & implant) - well).merged().each(), key=lambda polygon: polygon.bbox().bottom)


@pytest.mark.parametrize("tie", [0, 1])
def test_pair_tie_without_its_implant(tech, tmp_path, tie):
    layout = draw.new_layout()
    cell = layout.create_cell("pair_nhv_cc")
    pair.draw_pair(cell, "sg13_hv_nmos", 2, 2, 4, pattern="ABBA/BAAB")
    strips = p_strips(layout, cell, tech)
    assert len(strips) == 2
    without_implant(layout, cell, tech, strips[tie].bbox())
    path = tmp_path / "pair_nhv_cc.gds"
    draw.write(layout, path)

    result = judge(path)
    hull = strips[tie].bbox()
    assert strays(result) == [f"activ N+ {um((hull.left, hull.bottom, hull.right, hull.top))} um: {N_OUTSIDE}"]
    assert result.findings == 1
    assert sum(line.startswith("strip P+ ") and line.endswith(": ok") for line in lines(result)) == 1


@pytest.mark.parametrize("row", [0, 1])
def test_switch_tie_strip_without_its_implant(tech, tmp_path, row):
    layout = draw.new_layout()
    cell = layout.create_cell("switch_nhv_400")
    array = switch.draw_switch(cell, "sg13_hv_nmos", 400, 2, 10, rows=2)
    tie = db.Box(*array.row.terminals["B"][1]).moved(0, row * array.pitch)
    [strip_polygon] = [polygon for polygon in p_strips(layout, cell, tech) if polygon.bbox().overlaps(tie)]
    without_implant(layout, cell, tech, strip_polygon.bbox())
    path = tmp_path / "switch_nhv_400.gds"
    draw.write(layout, path)

    result = judge(path)
    hull = strip_polygon.bbox()
    assert strays(result) == [f"activ N+ {um((hull.left, hull.bottom, hull.right, hull.top))} um: {N_OUTSIDE}"]
    assert result.findings == 1


def ring_p_nmos(layout):
    cell = layout.create_cell("ring_p_nmos")
    device = mos.draw_mos(cell, "sg13_hv_nmos", 10, 0.45, 4, straps="both", labels=False)
    ring_drawing.body_ring(cell, device, net="VSS")
    return cell


def test_body_strip_inside_a_p_ring_without_its_implant(tech, tmp_path):
    layout = draw.new_layout()
    cell = ring_p_nmos(layout)
    strips = [polygon for polygon in p_strips(layout, cell, tech) if polygon.holes() == 0]
    assert len(strips) == 1
    without_implant(layout, cell, tech, strips[0].bbox())
    path = tmp_path / "ring_p_nmos.gds"
    draw.write(layout, path)

    result = judge(path, rings=1)
    hull = strips[0].bbox()
    stray = f"activ N+ {um((hull.left, hull.bottom, hull.right, hull.top))} um: {N_OUTSIDE}"
    assert strays(result) == [stray]
    assert result.findings == 1
    assert result.closed == 1

    # as make rings runs it
    done = run(path, "--rings", 1)
    assert done.returncode == 1 and stray in done.stdout.splitlines()


def test_pmos_body_tie_turned_p_plus(tech, tmp_path):
    layout = draw.new_layout()
    cell = layout.create_cell("mos_phv_nf8")
    mos.draw_mos(cell, "sg13_hv_pmos", 20, 1, 8, straps="top")
    activ, implant, well = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell"))
    [body] = ((activ - implant) & well).merged().each()
    cell.shapes(draw.layer_index(layout, tech, "pSD")).insert(body.bbox().enlarged(300, 300))
    path = tmp_path / "mos_phv_nf8.gds"
    draw.write(layout, path)

    result = judge(path)
    hull = body.bbox()
    assert strays(result) == [f"activ P+ {um((hull.left, hull.bottom, hull.right, hull.top))} um: {P_INSIDE}"]


@pytest.mark.parametrize("name", ["ring_p_nmos", "ring_nw_nmos"])
def test_rings_and_pmos_ties_of_built_cells_pass(tech, tmp_path, name):
    layout = draw.new_layout()
    cell = ring_p_nmos(layout) if name == "ring_p_nmos" else None
    if cell is None:
        cell = layout.create_cell(name)
        device = mos.draw_mos(cell, "sg13_hv_nmos", 10, 0.45, 4, straps="both", labels=False)
        inner = ring_drawing.body_ring(cell, device, net="VSS")
        ring_drawing.draw_ring(cell, "nwell", inner, net="VDD")
    path = tmp_path / f"{name}.gds"
    draw.write(layout, path)
    result = judge(path)
    assert result.findings == 0, "\n".join(result.lines())


# Broken input


def garbled(tech, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(random.Random(1).randbytes(4096))
    return tmp_path / "garbled.gds"


def truncated(tech, tmp_path):
    good = ring(Sketch(tech)).write(tmp_path / "ring.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(good[:len(good) // 2])
    return tmp_path / "cut.gds"


def empty(tech, tmp_path):
    return Sketch(tech).write(tmp_path / "empty.gds")


def two_cells(tech, tmp_path):
    sketch = ring(Sketch(tech))
    sketch.layout.create_cell("other")
    return sketch.write(tmp_path / "two.gds")


BROKEN = {
    "missing file": (lambda tech, tmp_path: tmp_path / "none.gds", None, r"no layout file"),
    "garbled": (garbled, None, r"cannot read .*garbled.gds: Stream has unknown format"),
    "truncated": (truncated, None, r"cannot read .*cut.gds: Unexpected end-of-file"),
    "empty cell": (empty, None, r"cell rings in .*empty.gds holds no shapes"),
    "two top cells": (two_cells, None, r"exactly one top cell .* it has 2"),
    "unknown cell": (two_cells, "absent", r"has no cell absent"),
}


@pytest.mark.parametrize("make, cell, message", BROKEN.values(), ids=BROKEN.keys())
def test_broken_input(tech, tmp_path, capsys, make, cell, message):
    path = make(tech, tmp_path)
    with pytest.raises(RingError, match=message):
        judge(path, cell)
    assert main([str(path)] + (["--cell", cell] if cell else [])) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("ringcheck: ") and not captured.out


def test_cell_picks_one_of_two(tech, tmp_path):
    result = judge(two_cells(tech, tmp_path), "rings")
    assert lines(result) == [f"ring P+ {um(HULL)} um: {CLEAN}"]


def test_layer_missing_from_the_map(tech, tmp_path):
    path = ring(Sketch(tech)).write(tmp_path / "ring.gds")
    layers = {name: value for name, value in tech.layers.items() if name != "Via1.drawing"}
    with pytest.raises(RingError, match=r"the kit's layer map has no Via1.drawing"):
        judge(path, tech=replace(tech, layers=layers))


@pytest.mark.parametrize("rule", ["Cnt_a", "Cnt_b"])
def test_pitch_rule_missing_from_the_kit(tech, tmp_path, rule):
    path = ring(Sketch(tech)).write(tmp_path / "ring.gds")
    rules = {name: value for name, value in tech.rules.items() if name != rule}
    with pytest.raises(RingError, match=rf"cannot check rings: the kit's rule table has no value for {rule}"):
        judge(path, tech=replace(tech, rules=rules))


def test_command_line_fails_on_broken_input(tech, tmp_path):
    for path in (tmp_path / "none.gds", garbled(tech, tmp_path)):
        done = run(path)
        assert done.returncode == 2 and done.stderr.startswith("ringcheck: ") and not done.stdout
    path = ring(Sketch(tech)).write(tmp_path / "ring.gds")
    done = run(path, "--rings", -1)
    assert done.returncode == 2 and "--rings -1 must be 0 or more" in done.stderr
    with pytest.raises(RingError, match=r"-1, must be 0 or more"):
        judge(path, rings=-1)


# The project's cells, drawn as their layout scripts draw them, with the schematics' sizes

CELLS = {
    "mos_nhv_nf4": (lambda cell: mos.draw_mos(cell, "sg13_hv_nmos", 10, 0.45, 4, straps="both"), 1),
    "mos_phv_nf8": (lambda cell: mos.draw_mos(cell, "sg13_hv_pmos", 20, 1, 8, straps="top"), 1),
    "switch_nhv_400": (lambda cell: switch.draw_switch(cell, "sg13_hv_nmos", 400, 2, 10, rows=2), 2),
    "switch_phv_400": (lambda cell: switch.draw_switch(cell, "sg13_hv_pmos", 400, 2, 10, rows=2), 2),
    "pair_nhv_cc": (lambda cell: pair.draw_pair(cell, "sg13_hv_nmos", 2, 2, 4, pattern="ABBA/BAAB"), 2),
    "mirror_phv": (lambda cell: mirror.draw_mirror(cell, "sg13_hv_pmos", 4, 2, 2, 2, pattern="IOOI"), 2),
    "mos_nhv_w05": (lambda cell: mos.draw_mos(cell, "sg13_hv_nmos", 0.5, 0.5, 1, straps="top"), 1),
}


def tie_contacts(layout, cell, tech):
    """The contact boxes of each tie strip of cell, from the left"""
    activ, implant, well, gate = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell", "GatPoly"))
    contacts = region(layout, cell, tech, "Cont")
    ties = ((activ & implant) - well) + ((activ & well) - implant)
    strips = ties.merged().not_interacting(gate)
    return [sorted((box.bbox() for box in contacts.inside(db.Region(strip)).each()), key=lambda box: box.left) for strip in strips.each()]


@pytest.mark.parametrize("name, draw_into, strips", [(name, *value) for name, value in CELLS.items()], ids=CELLS.keys())
def test_project_cell(tech, tmp_path, name, draw_into, strips):
    layout = draw.new_layout()
    draw_into(layout.create_cell(name))
    path = tmp_path / f"{name}.gds"
    draw.write(layout, path)
    result = judge(path, rings=0)
    assert result.findings == 0, "\n".join(result.lines())
    assert result.lines()[-1] == f"ringcheck {name}: 0 closed rings (0 expected), 0 open rings, {strips} tie strip{'s' * (strips > 1)}, 0 findings"
    assert all(line.startswith("strip ") and " pin B, " in line and line.endswith(", tie pitch 0.340 um: ok") for line in lines(result))

    # the pitch that the check holds every strip to is the one the ties are drawn at
    rows = tie_contacts(layout, layout.top_cell(), tech)
    assert len(rows) == strips
    for boxes in rows:
        assert {after.left - before.left for before, after in zip(boxes, boxes[1:])} == {draw.cut_pitch(tech, "Cont")}


def mos_nhv_w05(tech, tmp_path, drop=()):
    """mos_nhv_w05 drawn as its layout script draws it, without the tie contacts numbered in drop
    from the left."""
    layout = draw.new_layout()
    cell = layout.create_cell("mos_nhv_w05")
    CELLS["mos_nhv_w05"][0](cell)
    [boxes] = tie_contacts(layout, cell, tech)
    assert len(boxes) == 3
    contacts = cell.shapes(draw.layer_index(layout, tech, "Cont"))
    for shape in [shape for shape in contacts.each() if shape.box in [boxes[index] for index in drop]]:
        contacts.erase(shape)
    path = tmp_path / "mos_nhv_w05.gds"
    draw.write(layout, path)
    return path


TIE_OF_W05 = "strip P+ 0.000 -0.730 1.180 -0.430 um"


@pytest.mark.parametrize("drop, finding", [
    ((1,), f"largest gap 0.520 um on the strip over the {TIE_PITCH}"),
    ((0,), f"largest gap 0.510 um on the strip over the {TIE_PITCH}"),
    ((2,), f"largest gap 0.510 um on the strip over the {TIE_PITCH}"),
    ((0, 2), f"largest gap 0.510 um on the strip over the {TIE_PITCH}"),
], ids=["middle", "left", "right", "both ends"])
def test_mos_nhv_w05_tie_loses_a_contact(tech, tmp_path, drop, finding):
    """R25: the two contacts left by the middle one's loss step 0.68 um, which no longer sets the pitch."""
    path = mos_nhv_w05(tech, tmp_path, drop)
    result = judge(path, rings=0)
    assert lines(result) == [f"{TIE_OF_W05}: {finding}"]
    assert result.findings == 1
    done = run(path, "--rings", 0)
    assert done.returncode == 1 and done.stdout.splitlines()[0] == f"{TIE_OF_W05}: {finding}"


def test_mos_nhv_w05_tie_whole(tech, tmp_path):
    assert lines(judge(mos_nhv_w05(tech, tmp_path), rings=0)) == [f"{TIE_OF_W05}: pin B, 3 contacts, largest gap 0.180 um, tie pitch 0.340 um: ok"]


@pytest.mark.parametrize("gap", [345, 350, 355])
def test_tie_pitch_comes_from_the_kit(tech, tmp_path, gap):
    """With Cnt.a 10 nm larger the ties would be drawn at 0.35 um, and the same strip is judged against that."""
    path = spaced(Sketch(tech), [SPACE] * 10 + [gap] + [SPACE] * 10).write(tmp_path / "strip.gds")
    wider = replace(tech, rules=dict(tech.rules, Cnt_a=tech.rule("Cnt_a") + 0.01))
    assert draw.cut_pitch(wider, "Cont") == 350
    [line] = lines(judge(path, tech=wider))
    assert line.endswith(f"largest gap {gap / 1000:.3f} um, tie pitch 0.350 um: ok" if gap <= 350 else "um: largest gap 0.355 um on the strip over the 0.350 um tie pitch")
    [line] = lines(judge(path, tech=tech))
    assert line.endswith(f"um: largest gap {gap / 1000:.3f} um on the strip over the {TIE_PITCH}")
