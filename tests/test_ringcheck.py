import os
import random
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import draw, mirror, mos, pair, switch
from aldlay.ringcheck import RingError, judge, main

ROOT = Path(__file__).parent.parent
SIZE, SPACE, EDGE = 160, 180, 170  # nm: contact, space between contacts, first contact from the end
BAND = 500
HULL = (0, 0, 20000, 15000)
CLEAN = "pin VSS, 198 contacts, largest gap 0.400 um on the left side: ok"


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


def walk(low, high, gaps=None, first=EDGE):
    """Contact starts from low + first at the regular pitch, with gaps[i] nm after contact i."""
    gaps = gaps or {}
    starts, start = [], low + first
    while start + SIZE <= high - EDGE:
        starts.append(start)
        start += SIZE + gaps.get(len(starts) - 1, SPACE)
    return starts


def ring(sketch, hull=HULL, implant="P+", drop=(), gaps=None, first=None, label="VSS", metal="Metal1"):
    """A ring of four sides of width BAND with a contact line along the middle of each side.

    gaps and first map a side to its gaps and first offset for walk. Rows run along the whole
    bottom and top sides; columns hold only the contacts between them."""
    gaps, first = gaps or {}, first or {}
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
        if side in ("bottom", "top"):
            for x in walk(left, right, gaps.get(side), first.get(side, EDGE)):
                sketch.contact(x, (box[1] + 170, box[1] + 330), "x")
        else:
            for y in walk(bottom, top, gaps.get(side), first.get(side, EDGE)):
                if box[1] <= y and y + SIZE <= box[3]:
                    sketch.contact(y, (box[0] + 170, box[0] + 330), "y")
    return sketch


def strip(sketch, box=(0, 0, 20000, 500), implant="P+", gaps=None, first=EDGE, contacts=True, label="VSS"):
    sketch.tie(box, implant)
    sketch.box("Metal1", box)
    if label:
        sketch.pin(box, label, "Metal1")
    if contacts:
        for x in walk(box[0], box[2], gaps, first):
            sketch.contact(x, (box[1] + 170, box[1] + 330), "x")
    return sketch


def check(tech, tmp_path, *drawers, rings=None):
    sketch = Sketch(tech)
    for drawer in drawers:
        drawer(sketch)
    return judge(sketch.write(tmp_path / "rings.gds"), rings=rings)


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
    assert result.lines() == [f"ring {implant} 0.000 0.000 20.000 15.000 um: {CLEAN}",
                              "ringcheck rings: 1 closed ring (1 expected), 0 open rings, 0 tie strips, 0 findings"]
    done = run(path, "--rings", 1)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == result.lines()


@pytest.mark.parametrize("side, box", [("bottom", "0.000 0.500 20.000 15.000"), ("top", "0.000 0.000 20.000 14.500"),
                                       ("left", "0.000 0.000 20.000 15.000"), ("right", "0.000 0.000 20.000 15.000")])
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


@pytest.mark.parametrize("gap", [1000, 1005])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_gap_on_a_side(tech, tmp_path, side, gap):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={side: {20: gap}}))
    [line] = lines(result)
    if gap == 1000:
        assert line.endswith(f"largest gap 1.000 um on the {side} side: ok")
    else:
        assert line.endswith(f"um: largest gap 1.005 um on the {side} side over 1.000 um")
    assert result.findings == (gap > 1000)


@pytest.mark.parametrize("gap", [1000, 1005])
def test_gap_at_the_corner(tech, tmp_path, gap):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, first={"bottom": gap}))
    [line] = lines(result)
    expected = "largest gap 1.005 um on the bottom side over 1.000 um" if gap > 1000 else "largest gap 1.000 um on the bottom side: ok"
    assert line.endswith(expected)


@pytest.mark.parametrize("gaps", [{10: 800, 30: 1200}, {10: 1200, 30: 800}])
def test_largest_of_two_gaps(tech, tmp_path, gaps):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, gaps={"top": gaps}))
    assert lines(result) == ["ring P+ 0.000 0.000 20.000 15.000 um: largest gap 1.200 um on the top side over 1.000 um"]


SIDE_BY_SIDE = [(0, 0, 20000, 15000), (25000, 0, 45000, 15000)]
NESTED = [(0, 0, 30200, 25200), (5100, 5100, 25100, 20100)]


@pytest.mark.parametrize("hulls", [SIDE_BY_SIDE, NESTED], ids=["side by side", "nested"])
@pytest.mark.parametrize("big", [0, 1])
def test_each_ring_its_own_gap(tech, tmp_path, hulls, big):
    sizes = [500, 500]
    sizes[big] = 1200
    drawers = [lambda sketch, hull=hull, size=size: ring(sketch, hull, gaps={"bottom": {20: size}}) for hull, size in zip(hulls, sizes)]
    result = check(tech, tmp_path, *drawers, rings=2)
    assert result.findings == 1
    for index, (line, hull) in enumerate(zip(lines(result), hulls)):
        assert line.startswith("ring P+ " + " ".join(f"{value / 1000:.3f}" for value in hull) + " um: ")
        if index == big:
            assert line.endswith(": largest gap 1.200 um on the bottom side over 1.000 um")
        else:
            assert line.endswith("largest gap 0.500 um on the bottom side: ok")


# Tie strips


@pytest.mark.parametrize("where", ["middle", "end"])
@pytest.mark.parametrize("gap", [1000, 1005])
def test_strip_gap(tech, tmp_path, where, gap):
    options = {"gaps": {20: gap}} if where == "middle" else {"first": gap}
    result = check(tech, tmp_path, lambda sketch: strip(sketch, **options))
    [line] = lines(result)
    assert line.startswith("strip P+ 0.000 0.000 20.000 0.500 um: ")
    assert line.endswith("largest gap 1.005 um on the strip over 1.000 um" if gap > 1000 else "largest gap 1.000 um: ok")


def test_strip_along_y(tech, tmp_path):
    def upright(sketch):
        sketch.tie((0, 0, 500, 5000), "N+")
        sketch.box("Metal1", (0, 0, 500, 5000))
        sketch.pin((0, 0, 500, 5000), "B", "Metal1")
        for y in walk(0, 5000, {5: 1005}):
            sketch.contact(y, (170, 330), "y")

    assert lines(check(tech, tmp_path, upright)) == ["strip N+ 0.000 0.000 0.500 5.000 um: largest gap 1.005 um on the strip over 1.000 um"]


def test_strip_without_contacts(tech, tmp_path):
    result = check(tech, tmp_path, lambda sketch: strip(sketch, contacts=False))
    assert lines(result) == ["strip P+ 0.000 0.000 20.000 0.500 um: no metal reaches a labelled pin; no contacts"]
    assert result.findings == 2


@pytest.mark.parametrize("stub", [True, False])
def test_strip_cut_from_its_bus(tech, tmp_path, stub):
    """R21: the contacts keep their pitch, but only the Metal1 stub wires the tie to the body bus."""
    def bus(sketch):
        strip(sketch, label=None)
        sketch.box("Metal1", (20500, -2000, 21500, 2500))
        sketch.pin((20500, -2000, 21500, 2500), "B", "Metal1")
        if stub:
            sketch.box("Metal1", (19800, 0, 20500, 500))

    [line] = lines(check(tech, tmp_path, bus))
    assert line.endswith("pin B, 58 contacts, largest gap 0.290 um: ok" if stub else "um: no metal reaches a labelled pin")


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
        assert line.endswith("um: no metal reaches a labelled pin" if index == row else "pin B, 141 contacts, largest gap 0.180 um: ok")


# Pins


def test_ring_without_label(tech, tmp_path):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, label=None))
    assert lines(result) == ["ring P+ 0.000 0.000 20.000 15.000 um: no metal reaches a labelled pin"]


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
        sketch.pin((0, 0, 20000, BAND), "GND", "Metal2")

    [line] = lines(check(tech, tmp_path, joined))
    assert line.endswith(CLEAN.replace("pin VSS", "pin GND,VSS"))


def diffusion(sketch):
    """An unimplanted diffusion butted to the ring, contacted to a labelled Metal1."""
    sketch.box("Activ", (5000, -2000, 8000, 0))
    sketch.box("Cont", (6000, -1500, 6160, -1340))
    sketch.box("Metal1", (5900, -1600, 6300, -1200))
    sketch.label("Metal1", "VSS", 6100, -1400)


def substrate(sketch):
    strip(sketch, (0, -2000, 20000, -1500))


@pytest.mark.parametrize("neighbour", [diffusion, substrate], ids=["diffusion", "substrate"])
def test_no_path_but_metal(tech, tmp_path, neighbour):
    result = check(tech, tmp_path, lambda sketch: ring(sketch, label=None), neighbour)
    assert lines(result)[-1] == "ring P+ 0.000 0.000 20.000 15.000 um: no metal reaches a labelled pin"
    assert result.findings == 1


# Shapes that cannot be judged


def test_crossbar(tech, tmp_path):
    def crossbar(sketch):
        ring(sketch)
        sketch.tie((9750, BAND, 10250, 15000 - BAND), "P+")

    result = check(tech, tmp_path, crossbar, rings=1)
    assert result.lines() == ["ring P+ 0.000 0.000 20.000 15.000 um: not a rectangular ring",
                              "ringcheck rings: 1 closed ring (1 expected), 0 open rings, 0 tie strips, 1 finding"]


def test_hull_not_a_rectangle(tech, tmp_path):
    def notched(sketch):
        ring(sketch)
        sketch.tie((20000, 0, 22000, BAND), "P+")

    assert lines(check(tech, tmp_path, notched)) == ["ring P+ 0.000 0.000 22.000 15.000 um: not a rectangular ring"]


def test_no_tie(tech, tmp_path):
    sketch = Sketch(tech)
    sketch.box("Metal1", (0, 0, 1000, 1000))
    sketch.box("Activ", (0, 2000, 1000, 3000))
    path = sketch.write(tmp_path / "bare.gds")
    assert judge(path).lines() == ["ringcheck rings: 0 closed rings, 0 open rings, 0 tie strips, 1 finding: no ring and no tie strip"]
    assert main([str(path), "--rings", "0"]) == 1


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
    assert lines(result) == [f"ring P+ 0.000 0.000 20.000 15.000 um: {CLEAN}"]


def test_layer_missing_from_the_map(tech, tmp_path):
    path = ring(Sketch(tech)).write(tmp_path / "ring.gds")
    layers = {name: value for name, value in tech.layers.items() if name != "Via1.drawing"}
    with pytest.raises(RingError, match=r"the kit's layer map has no Via1.drawing"):
        judge(path, tech=replace(tech, layers=layers))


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
}


@pytest.mark.parametrize("name, draw_into, strips", [(name, *value) for name, value in CELLS.items()], ids=CELLS.keys())
def test_project_cell(tmp_path, name, draw_into, strips):
    layout = draw.new_layout()
    draw_into(layout.create_cell(name))
    path = tmp_path / f"{name}.gds"
    draw.write(layout, path)
    result = judge(path, rings=0)
    assert result.findings == 0, "\n".join(result.lines())
    assert result.lines()[-1] == f"ringcheck {name}: 0 closed rings (0 expected), 0 open rings, {strips} tie strip{'s' * (strips > 1)}, 0 findings"
    assert all(line.startswith("strip ") and " pin B, " in line for line in lines(result))
