import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import draw, mos, ring
from aldlay.ringcheck import judge

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
BOX = (0, 0, 6, 4)  # um

LAYOUTS = []


def new_cell(name="probe"):
    LAYOUTS.append(draw.new_layout())
    return LAYOUTS[-1].create_cell(name)


def shapes(cell, tech, name):
    return db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), tech, name))).merged()


def written(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    draw.write(cell.layout(), path)
    return path


# limits
@pytest.mark.parametrize("kind, inside, least", [
    ("p", None, 430), ("nwell", None, 2040), ("p", "nwell", 480), ("nwell", "p", 480), ("p", "p", 370), ("nwell", "nwell", 2280),
])
def test_least_space(tech, kind, inside, least):
    assert ring.least_space(tech, kind, inside) == least


@pytest.mark.parametrize("options, message", [
    ({"width": 0.295}, "ring width 0.295 um is under the minimum 0.3 um"),
    ({"width": 1.325}, "ring width 1.325 um is over the 1.32 um that holds 4 contact rows"),
    ({"width": 0.5025}, "off the 5 nm grid"),
    ({"pitch": 0.355}, "contact pitch 0.355 um is under the minimum 0.36 um"),
    ({"pitch": 1.165}, "contact pitch 1.165 um leaves gaps over the ring check's 1 um"),
    ({"space": 0.425}, "space 0.425 um is under the 0.43 um"),
    ({"net": ""}, "net '' must be a name for the ring's pin"),
    ({"net": 7}, "net 7 must be a name for the ring's pin"),
])
def test_bad_parameters(cell, options, message):
    with pytest.raises(ValueError, match=message):
        ring.draw_ring(cell, "p", BOX, **options)


@pytest.mark.parametrize("options", [{"width": 0.3}, {"width": 1.32}, {"pitch": 0.36}, {"pitch": 1.16}, {"space": 0.43}])
def test_parameters_at_their_limits(cell, options):
    ring.draw_ring(cell, "p", BOX, **options)


def test_space_from_an_enclosed_ring(cell):
    inner = ring.draw_ring(cell, "p", BOX)
    with pytest.raises(ValueError, match="under the 0.48 um that a N-well ring keeps from an enclosed P. substrate ring"):
        ring.draw_ring(cell, "nwell", inner, space=0.475)
    outer = ring.draw_ring(cell, "nwell", inner, space=0.48)
    assert outer.inner == draw.grow(inner.outer, 480)


@pytest.mark.parametrize("kind, around, message", [
    ("n", BOX, "ring kind 'n' is unknown"),
    ("p", (0, 0, 6), "needs left, bottom, right and top"),
    ("p", (0, 0, 0, 4), "is empty"),
    ("p", (0, 0, 6.0025, 4), "off the 5 nm grid"),
])
def test_bad_box_or_kind(cell, kind, around, message):
    with pytest.raises(ValueError, match=message):
        ring.draw_ring(cell, kind, around)


# geometry
@pytest.mark.parametrize("kind", ["p", "nwell"])
@pytest.mark.parametrize("width, pitch", [(0.3, 0.36), (0.5, 0.36), (0.83, 0.6), (1.32, 1.16), (0.3, 1.16)])
def test_ring_is_closed_and_legal(tech, tmp_path, kind, width, pitch):
    cell = new_cell(f"ring_{kind}")
    drawn = ring.draw_ring(cell, kind, (0, 0, 7.3, 3.15), width=width, pitch=pitch)
    activ, contacts, metal = (shapes(cell, tech, name) for name in ("Activ", "Cont", "Metal1"))

    assert activ.count() == 1 and next(activ.each()).holes() == 1
    assert contacts.count() == drawn.contacts
    assert (contacts - activ.sized(-tech.nm("Cnt_c"))).is_empty()
    assert (contacts - metal).is_empty()
    assert contacts.space_check(tech.nm("Cnt_b")).count() == 0
    implant = shapes(cell, tech, "pSD" if kind == "p" else "NWell")
    enclosure = tech.nm("pSD_c1" if kind == "p" else "NW_e")
    assert (activ.sized(enclosure) - implant).is_empty()

    result = judge(written(cell, tmp_path), rings=1, tech=tech, ring_pitch=pitch)
    assert result.findings == 0, result.lines()
    gap = int(result.ties[0].details.split("largest gap ")[1].split()[0].replace(".", ""))
    assert gap <= round(pitch * 1000)


def test_ring_around_a_ring(tech, tmp_path):
    cell = new_cell("double")
    inner = ring.draw_ring(cell, "p", BOX)
    ring.draw_ring(cell, "nwell", inner, net="GUARD")
    result = judge(written(cell, tmp_path), rings=2, tech=tech)
    assert result.findings == 0
    assert {line.split("pin ")[1].split(",")[0] for line in result.lines()[:2]} == {"VSS", "GUARD"}


@pytest.mark.parametrize("box, side", [
    ((1000, 400, 5000, 700), "bottom"), ((1000, 3300, 5000, 3600), "top"),
    ((300, 1000, 600, 3000), "left"), ((5400, 1000, 5700, 3000), "right"),
])
def test_join_reaches_the_nearest_side(tech, cell, box, side):
    drawn = ring.draw_ring(cell, "p", BOX)
    straps = ring.join(drawn, box)
    narrow = tech.nm("M1_e_w")
    assert len(straps) == 2
    for strap in straps:
        assert min(strap[2] - strap[0], strap[3] - strap[1]) < narrow
        assert db.Region(db.Box(*strap)).interacting(db.Region(db.Box(*drawn.sides[side]))).count() == 1


def test_join_refuses_a_box_outside_the_opening(cell):
    drawn = ring.draw_ring(cell, "p", BOX)
    with pytest.raises(ValueError, match="not inside the ring's opening"):
        ring.join(drawn, (-1000, 0, 100, 300))


# test cells and the ring_side fault
def build(root, cell, tmp_path):
    netlist, gds = CASES / f"{cell}.spice", tmp_path / f"{cell}.gds"
    environment = dict(os.environ, PYTHONPATH=str(root))
    subprocess.run([sys.executable, str(root / "layout" / f"{cell}.py"), str(netlist), str(gds)], check=True, env=environment)
    return subprocess.run([sys.executable, "-m", "aldlay.ringcheck", str(gds), "--rings", "1"], env=environment,
                          capture_output=True, text=True, cwd=root)


def test_ring_p_nmos_passes(tmp_path):
    done = build(ROOT, "ring_p_nmos", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "1 closed ring (1 expected)" in done.stdout


def test_ring_side_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("aldlay", "layout"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests/faults/ring_side.patch"
    subprocess.run(["patch", "-p1", "--fuzz=0", "-s", "-i", str(patch)], cwd=copy, check=True)
    done = build(copy, "ring_p_nmos", tmp_path)
    assert done.returncode == 1
    assert "ring P+" in done.stdout and "not closed" in done.stdout
    assert "0 closed rings (1 expected)" in done.stdout


def test_design_notes_example(tech, tmp_path):
    text = (ROOT / "doc/guard_ring.md").read_text()
    [example] = re.findall(r"```python\n(.*?)```", text, re.S)
    scope = {}
    exec(example, scope)
    result = judge(written(scope["cell"], tmp_path), rings=2, tech=tech)
    assert result.findings == 0, result.lines()

    # the hand count of the guard-ring design notes
    [inner] = [line for line in result.lines() if line.startswith("ring P+")]
    assert "64 contacts, largest gap 0.330 um on the bottom side, ring pitch 0.360 um: ok" in inner


@pytest.mark.parametrize("model, kind, implant", [("sg13_hv_nmos", "p", "P+"), ("sg13_hv_pmos", "nwell", "N+")])
def test_body_ring_follows_the_device(tech, tmp_path, model, kind, implant):
    cell = new_cell("guarded")
    device = mos.draw_mos(cell, model, 8, 1, 4, labels=False)
    guard = ring.body_ring(cell, device, net="BODY")
    assert guard.kind == kind
    result = judge(written(cell, tmp_path), rings=1, tech=tech)
    assert result.findings == 0, result.lines()
    assert [line.split(" ")[:2] for line in result.lines()[:-1]] == [["ring", implant], ["strip", implant]]
    assert all("pin BODY," in line for line in result.lines()[:-1])


def test_wide_ring_loses_one_contact(tech, tmp_path):
    """Four contact rows cross each corner at 0.34 um, and the runs between them are held to the ring's 0.5 um pitch."""
    cell = new_cell("wide")
    drawn = ring.draw_ring(cell, "p", (0, 0, 7.3, 3.15), width=1.32, pitch=0.5)
    # 4 rows of 2 x (4 + 16 + 4) on the bottom and top and of 2 x 8 on the left and right
    result = judge(written(cell, tmp_path), rings=1, tech=tech, ring_pitch=0.5)
    assert lines_of(result) == ["ring P+ -1.750 -1.750 9.050 4.900 um: pin VSS, 256 contacts, largest gap 0.340 um on the bottom side, ring pitch 0.500 um: ok"]

    # one contact of the top side's run, away from the corners, and its three neighbours across
    top = db.Box(*drawn.sides["top"])
    contacts = cell.shapes(draw.layer_index(cell.layout(), tech, "Cont"))
    on_top = [shape for shape in contacts.each() if top.contains(shape.box.center())]
    middle = min(on_top, key=lambda shape: abs(shape.box.center().x - top.center().x)).box.center().x
    column = [shape for shape in on_top if shape.box.center().x == middle]
    assert len(column) == 4
    for shape in column:
        contacts.erase(shape)
    [line] = lines_of(judge(written(cell, tmp_path), rings=1, tech=tech, ring_pitch=0.5))
    assert line.endswith("um: largest gap 0.840 um on the top side over the 0.500 um ring pitch")


def lines_of(result):
    return result.lines()[:-1]
