import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import draw, mirror, pair
from aldlay.centroid import CentroidError, measure

ROOT = Path(__file__).parent.parent
DIFFUSION, GATE = 1000, 500  # nm, along the row
PITCH = DIFFUSION + GATE
ROUTES = ("Metal2", "Metal3", "Metal4", "Metal5")
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}


class Sketch:
    """MOS rows with shared diffusion in one cell, connected but not DRC clean.

    Every routed net takes its own metal, so its spine at a fixed height in each row never meets
    another net. Finger i of a row at x0 has its channel centre at x0 + 1250 + 1500 i."""

    def __init__(self, tech, dbu=0.001, name="pair"):
        self.tech, self.layout = tech, db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell(name)
        self.nets, self.spines = [], {}

    def box(self, name, box, purpose="drawing"):
        scale = round(0.001 / self.layout.dbu)
        self.cell.shapes(draw.layer_index(self.layout, self.tech, name, purpose)).insert(db.Box(*(value * scale for value in box)))

    def label(self, metal, name, x, y):
        scale = round(0.001 / self.layout.dbu)
        self.cell.shapes(draw.layer_index(self.layout, self.tech, metal, "text")).insert(db.Text(name, x * scale, y * scale))

    def level(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def route(self, net, x, y):
        """Via stack from Metal1 up to the net's own metal at (x, y); returns that metal."""
        top = ROUTES[self.level(net)]
        for metal in ROUTES[:ROUTES.index(top) + 1]:
            self.box(VIA_BELOW[metal], (x - 50, y - 50, x + 50, y + 50))
            if metal != top:
                self.box(metal, (x - 100, y - 100, x + 100, y + 100))
        return top

    def row(self, x0, y0, diffusions, gates, width=2000, pmos=False):
        """diffusions: net or None for each piece; gates: None floating, "tie" dummy, or a net."""
        right = x0 + len(diffusions) * DIFFUSION + len(gates) * GATE
        spine = lambda net: y0 + 200 + 300 * self.level(net)
        self.box("Activ", (x0, y0, right, y0 + width))

        # body tie below the row, P+ or in the well N+
        self.box("Activ", (x0, y0 - 1500, right, y0 - 700))
        if pmos:
            self.box("pSD", (x0 - 100, y0 - 100, right + 100, y0 + width + 100))
            self.box("NWell", (x0 - 500, y0 - 2000, right + 500, y0 + width + 1000))
        else:
            self.box("pSD", (x0 - 100, y0 - 1600, right + 100, y0 - 600))
        self.box("Cont", (x0 + 100, y0 - 1200, x0 + 300, y0 - 1000))
        self.box("Metal1", (x0, y0 - 1500, right, y0 - 700))

        # source and drain pieces
        for index, net in enumerate(diffusions):
            left = x0 + index * PITCH
            self.box("Metal1", (left + 100, y0, left + DIFFUSION - 100, y0 + width))
            self.box("Cont", (left + 400, y0 + 100, left + 600, y0 + 300))
            if net:
                self.route(net, left + 500, spine(net))

        # gate fingers
        for index, gate in enumerate(gates):
            left = x0 + index * PITCH + DIFFUSION
            low, high = (y0 - 650, y0 + width + 300) if gate == "tie" else (y0 - 300, y0 + width + 700)
            self.box("GatPoly", (left, low, left + GATE, high))
            if gate == "tie":
                self.box("Cont", (left + 150, y0 - 600, left + 350, y0 - 400))
                self.box("Metal1", (left + 100, y0 - 1500, left + 400, y0 - 350))
            elif gate:
                top_y = y0 + width + 400
                self.box("Cont", (left + 150, top_y - 100, left + 350, top_y + 100))
                self.box("Metal1", (left + 100, top_y - 150, left + 400, top_y + 150))
                self.box(self.route(gate, left + 250, top_y), (left + 150, spine(gate), left + 350, top_y + 100))

        for net in dict.fromkeys(net for net in diffusions + gates if net and net != "tie"):
            self.spines.setdefault(net, []).append((ROUTES[self.level(net)], x0, spine(net), right))

    def write(self, path):
        """Spines of a net in every row, joined at the left; one label per net on its spine."""
        for level, net in enumerate(self.nets):
            spines = self.spines[net]
            joint = min(x0 for _, x0, _, _ in spines) - 1000 * (level + 1)
            for metal, _, y, right in spines:
                self.box(metal, (joint, y - 50, right, y + 50))
            low, high = min(y for _, _, y, _ in spines), max(y for _, _, y, _ in spines)
            self.box(spines[0][0], (joint, low - 50, joint + 200, high + 50))
            self.label(spines[0][0], net, joint + 100, low)
        self.layout.write(str(path))
        return path


def sketch_of(tech, tmp_path, rows, name="pair.gds", **options):
    sketch = Sketch(tech, **options)
    for arguments in rows:
        sketch.row(*arguments)
    return sketch.write(tmp_path / name)


def centre(x0, finger):
    return (x0 + 1250 + PITCH * finger) / 1000


def point(gate):
    return pytest.approx((gate.x, gate.y), abs=1e-6)


# ABBA over BAAB, drains shared by two fingers, a dummy at each row end
COMMON = [(0, 0, [None, None, "A", None, "B", None, "B", None, "A", None, None], ["tie"] + [None] * 8 + ["tie"]),
          (0, 6000, [None, None, "B", None, "A", None, "A", None, "B", None, None], ["tie"] + [None] * 8 + ["tie"])]
SPLIT = [(0, 0, [None, "A", None, "A", None, "B", None, "B", None], [None] * 8)]


@pytest.mark.parametrize("dbu", [0.001, 0.0005])
def test_common_centroid(tech, tmp_path, dbu):
    result = measure(sketch_of(tech, tmp_path, COMMON, dbu=dbu), ["A", "B"])
    for net in ("A", "B"):
        gate = result.gates[net]
        assert (gate.channels, gate.area) == (8, pytest.approx(8 * 0.5 * 2))
        assert point(gate) == (centre(0, 4.5), 4.0)
    assert result.distance == pytest.approx(0, abs=1e-6)
    assert result.cell == "pair"


def test_split_pair_is_far_apart(tech, tmp_path):
    result = measure(sketch_of(tech, tmp_path, SPLIT), ["A", "B"])
    assert point(result.gates["A"]) == (centre(0, 1.5), 1.0)
    assert point(result.gates["B"]) == (centre(0, 5.5), 1.0)
    assert result.distance == pytest.approx(4 * PITCH)


def test_both_orders(tech, tmp_path):
    path = sketch_of(tech, tmp_path, SPLIT)
    forward, backward = measure(path, ["A", "B"]), measure(path, ["B", "A"])
    assert list(forward.gates) == ["A", "B"] and list(backward.gates) == ["B", "A"]
    assert forward.distance == backward.distance and forward.gates == backward.gates
    assert forward.lines()[2] == "distance A B 6000.000 nm" and backward.lines()[2] == "distance B A 6000.000 nm"


def test_dummies_are_left_out(tech, tmp_path):
    # the end fingers beside A and B have their gates on the tie
    rows = [(0, 0, [None, "A", None, "B", None], ["tie", None, None, "tie"])]
    result = measure(sketch_of(tech, tmp_path, rows), ["A", "B"])
    assert (result.gates["A"].channels, result.gates["B"].channels) == (1, 1)
    assert point(result.gates["A"]) == (centre(0, 1), 1.0)
    assert point(result.gates["B"]) == (centre(0, 2), 1.0)


@pytest.mark.parametrize("pmos", [False, True])
def test_mirror_with_dummies(tech, tmp_path, pmos):
    # IN is diode connected, both gates sit on it, and the end fingers are dummies beside IN and OUT
    rows = [(0, 0, ["IN", None, "IN", None, "OUT", None, "OUT"], ["tie", "IN", "IN", "IN", "IN", "tie"], 2000, pmos)]
    result = measure(sketch_of(tech, tmp_path, rows), ["IN", "OUT"])
    assert (result.gates["IN"].channels, result.gates["OUT"].channels) == (2, 2)
    assert point(result.gates["IN"]) == (centre(0, 1.5), 1.0)
    assert point(result.gates["OUT"]) == (centre(0, 3.5), 1.0)
    assert result.gates["IN"].area == pytest.approx(2 * 0.5 * 2)


def test_weighted_by_area(tech, tmp_path):
    # A has a 3 um channel at x 1.25 um and a 1 um channel at x 4.25 um
    rows = [(0, 0, ["A", None, "B"], [None, None], 3000), (3000, 6000, ["A", None], [None], 1000)]
    result = measure(sketch_of(tech, tmp_path, rows), ["B", "A"])
    gate = result.gates["A"]
    assert (gate.channels, gate.area) == (2, pytest.approx(2.0))
    assert point(gate) == ((1.25 * 3 + 4.25) / 4, (1.5 * 3 + 6.5) / 4)
    assert point(result.gates["B"]) == (centre(0, 1), 1.5)


def offset_pair(tech, tmp_path, offset):
    """A in rows 0 and 2, B in row 1 moved right by offset nm: the centroids lie offset nm apart."""
    rows = [(0, 0, ["A", None], [None]), (offset, 6000, ["B", None], [None]), (0, 12000, ["A", None], [None])]
    return sketch_of(tech, tmp_path, rows, name=f"offset_{offset}.gds")


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "aldlay.centroid", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


@pytest.mark.parametrize("offset, code", [(4, 0), (6, 1)])
def test_limit(tech, tmp_path, offset, code):
    path = offset_pair(tech, tmp_path, offset)
    assert measure(path, ["A", "B"]).distance == pytest.approx(offset)
    done = run(path, "A", "B", "--limit", 5)
    assert done.returncode == code, done.stderr
    assert done.stdout.splitlines()[2] == f"distance A B {offset}.000 nm"
    assert ("over the limit of 5 nm" in done.stderr) == bool(code)


def test_command_line(tech, tmp_path):
    done = run(sketch_of(tech, tmp_path, COMMON), "B", "A")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["B gate 8.000000 um2 in 8 channels, centroid 8.0000 4.0000 um",
                                        "A gate 8.000000 um2 in 8 channels, centroid 8.0000 4.0000 um",
                                        "distance B A 0.000 nm"]
    failed = run(tmp_path / "none.gds", "A", "B")
    assert failed.returncode == 2 and "no layout file" in failed.stderr and not failed.stdout
    assert run(tmp_path / "pair.gds", "A", "B", "--limit", -1).returncode == 2


# Each broken input raises with the cause in the message.
def truncated(tech, tmp_path):
    good = sketch_of(tech, tmp_path, SPLIT).read_bytes()
    (tmp_path / "cut.gds").write_bytes(good[:100])
    return tmp_path / "cut.gds"


def garbage(tech, tmp_path):
    (tmp_path / "garbage.gds").write_bytes(bytes(range(256)) * 4)
    return tmp_path / "garbage.gds"


def no_cell(tech, tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    return tmp_path / "empty.gds"


def two_cells(tech, tmp_path):
    sketch = Sketch(tech)
    sketch.row(0, 0, ["A", None, "B"], [None, None])
    sketch.layout.create_cell("other")
    return sketch.write(tmp_path / "two.gds")


def split_label(tech, tmp_path):
    sketch = Sketch(tech)
    sketch.row(0, 0, ["A", None, "B"], [None, None])
    sketch.label("Metal1", "A", 2000, 1000)
    return sketch.write(tmp_path / "split.gds")


def stray_label(tech, tmp_path):
    sketch = Sketch(tech)
    sketch.row(0, 0, ["A", None, "B"], [None, None])
    sketch.label("Metal1", "A", -20000, 0)
    return sketch.write(tmp_path / "stray.gds")


def dummies_only(tech, tmp_path):
    return sketch_of(tech, tmp_path, [(0, 0, ["A", None, "B"], ["tie", None])])


BROKEN = {
    "missing file": (lambda tech, tmp_path: tmp_path / "none.gds", ["A", "B"], r"no layout file"),
    "truncated": (truncated, ["A", "B"], r"cannot read .*cut.gds: Unexpected end-of-file"),
    "garbage": (garbage, ["A", "B"], r"cannot read .*garbage.gds: Stream has unknown format"),
    "unknown net": (lambda tech, tmp_path: sketch_of(tech, tmp_path, SPLIT), ["A", "X"], r"no label names net X in pair"),
    "no gate": (dummies_only, ["A", "B"], r"net A has no gate area"),
    "no top cell": (no_cell, ["A", "B"], r"exactly one top cell .* it has 0 \(none\)"),
    "two top cells": (two_cells, ["A", "B"], r"exactly one top cell .* it has 2 \((other, pair|pair, other)\)"),
    "same net": (lambda tech, tmp_path: sketch_of(tech, tmp_path, SPLIT), ["A", "A"], r"the two nets are both A"),
    "split label": (split_label, ["A", "B"], r"labels A sit on 2 unconnected pieces"),
    "label on nothing": (stray_label, ["A", "B"], r"label A at -20 0 um is on no Metal1"),
}


@pytest.mark.parametrize("make, nets, message", BROKEN.values(), ids=BROKEN.keys())
def test_broken_input(tech, tmp_path, make, nets, message):
    path = make(tech, tmp_path)
    with pytest.raises(CentroidError, match=message):
        measure(path, nets)


def test_cell_picks_one_of_two(tech, tmp_path):
    path = two_cells(tech, tmp_path)
    result = measure(path, ["A", "B"], cell="pair")
    assert (result.gates["A"].channels, result.gates["B"].channels) == (1, 1)
    with pytest.raises(CentroidError, match=r"has no cell absent"):
        measure(path, ["A", "B"], cell="absent")
    done = run(path, "A", "B", "--cell", "pair")
    assert done.returncode == 0 and done.stdout.splitlines()[0].startswith("A gate 1.000000 um2 in 1 channels")


def test_command_line_fails_on_broken_input(tech, tmp_path):
    path = truncated(tech, tmp_path)
    done = run(path, "A", "B")
    assert done.returncode == 2 and done.stderr.startswith("centroid: cannot read") and not done.stdout
    assert run(sketch_of(tech, tmp_path, SPLIT), "A", "A").returncode == 2


# Cases on the project's pair primitive


def drawn(tmp_path, name, draw_into):
    layout = draw.new_layout()
    draw_into(layout.create_cell(name))
    path = tmp_path / f"{name}.gds"
    draw.write(layout, path)
    return path


def test_pair_primitive_is_common_centroid(tmp_path):
    path = drawn(tmp_path, "pair_abba", lambda cell: pair.draw_pair(cell, "sg13_hv_nmos", 2, 2, 4))
    result = measure(path, ["D1", "D2"])
    assert result.distance < 5
    assert [(gate.channels, gate.area) for gate in result.gates.values()] == [(4, 16.0), (4, 16.0)]
    assert measure(path, ["D2", "D1"]).distance == result.distance


def test_pair_primitive_split_rows_are_not(tmp_path):
    path = drawn(tmp_path, "pair_aabb", lambda cell: pair.draw_pair(cell, "sg13_hv_nmos", 2, 2, 4, "AABB/AABB"))
    result = measure(path, ["D1", "D2"])
    assert result.distance > 5
    first, second = result.gates.values()
    assert first.x < second.x and first.y == pytest.approx(second.y, abs=1e-4)
    assert run(path, "D1", "D2", "--limit", "5").returncode == 1


def test_mirror_primitive_is_common_centroid(tmp_path):
    path = drawn(tmp_path, "mirror_ioi", lambda cell: mirror.draw_mirror(cell, "sg13_hv_pmos", 4, 2, 2, 2))
    result = measure(path, ["OUT", "IN"])
    assert result.distance < 5 and list(result.gates) == ["OUT", "IN"]
