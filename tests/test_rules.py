import importlib.util
import os
import subprocess
import sys
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from aldlay import draw
from aldlay import rules
from aldlay.rules import RulesError, farthest, main, measure

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("kit_rule_layouts", ROOT / "tests/cases/kit_rule_layouts.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def findings(sketch, tmp_path):
    return {finding.rule: finding for finding in measure(sketch.write(tmp_path / f"{sketch.cell.name}.gds"))}


def tie_distance(finding):
    """(distance, x, y) in um from an LU.b line"""
    match = re.match(r"worst N\+ point at \((\S+), (\S+)\) is (\S+) um", finding.text)
    return float(match[3]), float(match[1]), float(match[2])


def least_space(finding):
    return float(finding.text.split()[2])


# rule values

def test_rule_values_match_the_specification(tech):
    expected = {
        "LU_b": 20.0,
        "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
        "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0,
        "TM2_bR": 5.0, "TM2_bR_w": 5.0, "TM2_bR_cr": 50.0,
    }
    assert {name: tech.rule(name) for name in expected} == expected


# LU.b

@pytest.mark.parametrize("distance, violation", [(20010, True), (19990, False)])
def test_far_edge_from_its_tie(tmp_path, distance, violation):
    finding = findings(cases.tie_strip(distance), tmp_path)["LU.b"]
    assert tie_distance(finding)[0] == pytest.approx(distance / 1000, abs=0.001)
    assert tie_distance(finding)[1] == pytest.approx(distance / 1000, abs=0.001)
    assert finding.violation is violation


@pytest.mark.parametrize("side, violation", [(39020, True), (38980, False)])
def test_centre_of_a_ringed_square(tmp_path, side, violation):
    distance, x, y = tie_distance(findings(cases.ringed_square(side), tmp_path)["LU.b"])
    assert distance == pytest.approx(side / 2000 + 0.5, abs=0.001)
    assert (x, y) == pytest.approx((side / 2000, side / 2000), abs=0.01)
    assert findings(cases.ringed_square(side), tmp_path)["LU.b"].violation is violation


def test_worst_point_inside_the_area_between_three_ties(tmp_path):
    finding = findings(cases.three_ties(), tmp_path)["LU.b"]
    distance, x, y = tie_distance(finding)
    assert distance == pytest.approx(15.0, abs=0.001)
    assert (x, y) == pytest.approx((0, 0), abs=0.01)
    assert not finding.violation


def test_worst_point_halfway_between_two_ties(tmp_path):
    finding = findings(cases.between_ties(38020), tmp_path)["LU.b"]
    distance, x, _ = tie_distance(finding)
    assert distance == pytest.approx(20.01, abs=0.001)
    assert x == pytest.approx(19.01, abs=0.01)
    assert finding.violation


@pytest.mark.parametrize("first, second", [(12000, 17000), (17000, 12000)])
def test_two_areas_report_the_larger(tmp_path, first, second):
    distance, _, y = tie_distance(findings(cases.two_areas(first, second), tmp_path)["LU.b"])
    assert distance == pytest.approx(17.0, abs=0.001)
    assert (y > 20) is (second > first)


def l_shape():
    """An L of N+ in the corner of an L-shaped tie, so part of the grid's box lies outside it."""
    sketch = cases.Sketch("l_shape")
    sketch.n_plus((0, 0, 30000, 6000))
    sketch.n_plus((0, 6000, 6000, 25000))
    sketch.tie((-1000 - cases.TIE, -1000 - cases.TIE, 31000, -1000))
    sketch.tie((-1000 - cases.TIE, -1000, -1000, 26000))
    return sketch


def boxes(region):
    return np.array([[piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top]
                     for polygon in region.each() for piece in polygon.decompose_convex()], dtype=float)


@pytest.mark.parametrize("make", [lambda: cases.ringed_square(38980), cases.three_ties, lambda: cases.between_ties(30000), l_shape],
                         ids=["ringed_square", "three_ties", "between_ties", "l_shape"])
def test_agrees_with_a_dense_grid(make):
    """A second computation: the distance to the nearest tie rectangle at every point of a 40 nm
    grid that lies in the area. The grid comes within 28.3 nm of every point of the area."""
    sketch = make()
    layout, cell, tech = sketch.layout, sketch.cell, sketch.tech
    activ, implant = (db.Region(cell.begin_shapes_rec(draw.layer_index(layout, tech, name))) for name in ("Activ", "pSD"))
    area, ties = activ - implant, activ & implant
    found, _ = farthest(area, ties)

    box = area.bbox()
    xs, ys = np.meshgrid(np.arange(box.left, box.right + 1, 40), np.arange(box.bottom, box.top + 1, 40))
    x, y = xs.ravel()[:, None].astype(float), ys.ravel()[:, None].astype(float)
    pieces = boxes(area)
    inside = ((x >= pieces[:, 0]) & (x <= pieces[:, 2]) & (y >= pieces[:, 1]) & (y <= pieces[:, 3])).any(axis=1)
    x, y = x[inside], y[inside]
    rectangles = boxes(ties)
    across = np.maximum(np.maximum(rectangles[:, 0] - x, x - rectangles[:, 2]), 0)
    along = np.maximum(np.maximum(rectangles[:, 1] - y, y - rectangles[:, 3]), 0)
    grid = np.hypot(across, along).min(axis=1).max()
    assert grid - 1 <= found <= grid + 28.3


def test_only_a_contacted_tie_counts(tmp_path):
    sketch = cases.Sketch("uncontacted")
    sketch.tie((-cases.TIE, 0, 0, 2000), contacted=False)
    sketch.n_plus((600, 0, 5000, 2000))
    finding = findings(sketch, tmp_path)["LU.b"]
    assert finding.violation and "no contacted P+ tie" in finding.text

    sketch.tie((-cases.TIE - 12000, 0, -12000, 2000))
    distance, _, _ = tie_distance(findings(sketch, tmp_path)["LU.b"])
    assert distance == pytest.approx(17.0, abs=0.001)



def test_areas_in_nwell_are_left_out(tmp_path):
    sketch = cases.Sketch("well")
    sketch.n_plus((0, 0, 30000, 2000))
    sketch.box("Activ", (0, 5000, 2000, 7000))
    sketch.box("pSD", (-180, 4820, 2180, 7180))
    sketch.box("NWell", (-1000, -1000, 31000, 8000))
    finding = findings(sketch, tmp_path)["LU.b"]
    assert not finding.violation and "no N+ area outside NWell" in finding.text


def test_a_piece_limit_fails_rather_than_passes():
    sketch = cases.three_ties()
    layout, cell, tech = sketch.layout, sketch.cell, sketch.tech
    activ, implant = (db.Region(cell.begin_shapes_rec(draw.layer_index(layout, tech, name))) for name in ("Activ", "pSD"))
    with pytest.raises(RulesError, match="not bounded"):
        farthest(activ - implant, activ & implant, piece_limit=50)


@pytest.mark.parametrize("side, violation", [(39000, False), (39001, True)])
def test_verdict_at_the_limit(tmp_path, side, violation):
    """Centres exactly 20 um and 20.0005 um from the ring; the second is over by half a nanometre."""
    finding = findings(cases.ringed_square(side), tmp_path)["LU.b"]
    assert finding.violation is violation
    assert tie_distance(finding)[0] == pytest.approx(20.0, abs=0.001)


def test_search_goes_on_past_the_tolerance_where_the_verdict_is_open():
    """N+ between two ties whose halfway line is 20.0005 um from both. A coarse tolerance stops the
    figure short of the limit, and the search against the limit still finds a point over it."""
    area = db.Region(db.Box(0, 1000, 4000, 38668))
    ties = db.Region(db.Box(0, -500, 4000, 0)) + db.Region(db.Box(0, 40001, 4000, 40501))
    assert farthest(area, ties, tolerance=500)[0] < 20000
    assert 20000 < farthest(area, ties, limit=20000, tolerance=500)[0] <= 20000.5


def test_block_layers(tmp_path):
    """Activ under nSD.block is not N+, and a tie under PWell.block is no substrate tie."""
    sketch = cases.tie_strip(10000, "blocks")
    sketch.box("nSD", (5000, -1000, 11000, 5000), "block")
    distance, _, _ = tie_distance(findings(sketch, tmp_path)["LU.b"])
    assert distance == pytest.approx(5.0, abs=0.001)

    sketch.tie((-20000 - cases.TIE, 0, -20000, 4000))
    sketch.box("PWell", (-1000, -1000, 300, 5000), "block")
    distance, _, _ = tie_distance(findings(sketch, tmp_path)["LU.b"])
    assert distance == pytest.approx(25.0, abs=0.001)


def test_hierarchy(tmp_path):
    """The strip of 15 um placed rotated by 90 degrees and again mirrored, in a top cell of its own."""
    strip = cases.tie_strip(15000, "strip")
    top = strip.layout.create_cell("top")
    top.insert(db.CellInstArray(strip.cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    top.insert(db.CellInstArray(strip.cell.cell_index(), db.Trans(db.Trans.M0, 0, -50000)))
    path = tmp_path / "top.gds"
    draw.write(strip.layout, path)
    [finding] = [finding for finding in measure(path) if finding.rule == "LU.b"]
    assert finding.cell == "top"
    assert tie_distance(finding)[0] == pytest.approx(15.0, abs=0.001)


# wide lines

@pytest.mark.parametrize("gap, violation", [(215, True), (225, False)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, violation):
    finding = findings(cases.wide_line("Metal1", 310, gap, 2000), tmp_path)["M1.e"]
    assert least_space(finding) == pytest.approx(gap / 1000)
    assert finding.violation is violation


@pytest.mark.parametrize("metal, rule, width, gap, run, length, violation", [
    ("Metal1", "M1.e", 310, 215, 990, 5000, False),
    ("Metal1", "M1.e", 310, 215, 1010, 5000, True),
    ("TopMetal2", "TM2.bR", 5010, 4990, 49990, 100020, False),
    ("TopMetal2", "TM2.bR", 5010, 4990, 50010, 100020, True),
])
def test_run_limit(tmp_path, metal, rule, width, gap, run, length, violation):
    finding = findings(cases.wide_line(metal, width, gap, run, length=length), tmp_path)[rule]
    assert finding.violation is violation
    assert (f"least space {gap / 1000:.3f} um" in finding.text) is violation


def test_a_line_of_the_width_limit_is_not_wide(tmp_path):
    finding = findings(cases.wide_line("Metal1", 300, 200, 2000), tmp_path)["M1.e"]
    assert not finding.violation and "no Metal1 line wider than 0.3 um" in finding.text


@pytest.mark.parametrize("width, run, gap, violation, says", [
    (10010, 10010, 590, True, "least space 0.590 um"),
    (10010, 10010, 600, False, "least space 0.600 um"),
    (9990, 10010, 590, False, "no Metal1 line wider than 10 um"),
    (10010, 9990, 590, False, "no space under 1.200 um"),
])
def test_metal1_very_wide_line(tmp_path, width, run, gap, violation, says):
    finding = findings(cases.wide_line("Metal1", width, gap, run, length=20020), tmp_path)["M1.f"]
    assert finding.violation is violation
    assert says in finding.text


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("width, gap, violation, says", [
    (400, 235, True, "least space 0.235 um"),
    (400, 245, False, "least space 0.245 um"),
    (390, 235, False, "line wider than 0.39 um"),
])
def test_upper_metal_wide_line(tmp_path, level, width, gap, violation, says):
    finding = findings(cases.wide_line(f"Metal{level}", width, gap, 2000), tmp_path)[f"M{level}.e"]
    assert finding.violation is violation
    assert says in finding.text


def test_topmetal2_inductor_is_left_out(tmp_path):
    sketch = cases.wide_line("TopMetal2", 5010, 4990, 50010, length=100020)
    sketch.box("IND", (-1000, -1000, 101000, 6000))
    finding = findings(sketch, tmp_path)["TM2.bR"]
    assert not finding.violation and "no TopMetal2 line wider than 5 um" in finding.text


@pytest.mark.parametrize("first, second", [(230, 250), (250, 230)])
def test_two_gaps_report_the_least(tmp_path, first, second):
    assert least_space(findings(cases.two_gaps(first, second), tmp_path)["M1.e"]) == pytest.approx(0.23)


@pytest.mark.parametrize("gap, violation", [(215, True), (225, False)])
def test_two_wide_lines_facing(tmp_path, gap, violation):
    """Both lines are wide, which the kit's shielded check does not see."""
    finding = findings(cases.wide_line("Metal1", 310, gap, 2000, neighbour=400), tmp_path)["M1.e"]
    assert least_space(finding) == pytest.approx(gap / 1000)
    assert finding.violation is violation


def test_notch_in_one_wide_polygon(tmp_path):
    sketch = cases.Sketch("notch")
    sketch.box("Metal3", (0, 0, 400, 2000))
    sketch.box("Metal3", (635, 0, 1035, 2000))
    sketch.box("Metal3", (0, -400, 1035, 0))
    finding = findings(sketch, tmp_path)["M3.e"]
    assert least_space(finding) == pytest.approx(0.235) and finding.violation


@pytest.mark.parametrize("run, violation", [(1000, False), (1001, True)])
def test_run_counts_from_one_nanometre_over(tmp_path, run, violation):
    assert findings(cases.wide_line("Metal1", 310, 215, run, length=5000), tmp_path)["M1.e"].violation is violation


def test_a_line_one_nanometre_over_the_width_limit_is_wide(tmp_path):
    finding = findings(cases.wide_line("Metal1", 302, 215, 2000), tmp_path)["M1.e"]
    assert least_space(finding) == pytest.approx(0.215) and finding.violation


# files

def test_missing_file(tmp_path):
    with pytest.raises(RulesError, match="no layout file"):
        measure(tmp_path / "absent.gds")


def test_truncated_file(tmp_path):
    path = cases.tie_strip(10000).write(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(RulesError, match="cannot read"):
        measure(cut)


def test_no_top_cell(tmp_path):
    path = tmp_path / "nothing.gds"
    draw.new_layout().write(str(path))
    with pytest.raises(RulesError, match="exactly one top cell"):
        measure(path)


def test_empty_top_cell(tmp_path):
    layout = draw.new_layout()
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    with pytest.raises(RulesError, match="holds no shapes"):
        measure(path)


def test_layer_outside_the_layer_map(tmp_path, tech):
    assert (1023, 7) not in tech.layers.values()
    sketch = cases.tie_strip(10000)
    sketch.cell.shapes(sketch.layout.layer(1023, 7)).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(RulesError, match="1023/7 are not in the kit's layer map"):
        measure(sketch.write(tmp_path / "odd.gds"))


@pytest.mark.parametrize("unit", [0.01, 0.0005])
def test_other_database_unit(tmp_path, unit):
    options = db.SaveLayoutOptions()
    options.dbu = unit
    path = tmp_path / "scaled.gds"
    cases.tie_strip(15000).layout.write(str(path), options)
    with pytest.raises(RulesError, match=f"database unit {unit:g} um"):
        measure(path)


def test_labels_only(tmp_path):
    layout = draw.new_layout()
    cell = layout.create_cell("labels")
    cell.shapes(draw.layer_index(layout, cases.technology(), "Metal1", "text")).insert(db.Text("VSS", 0, 0))
    path = tmp_path / "labels.gds"
    layout.write(str(path))
    with pytest.raises(RulesError, match="holds no shapes"):
        measure(path)


# command

def test_command_status_and_lines(tmp_path, capsys):
    near = cases.tie_strip(19990, "near").write(tmp_path / "near.gds")
    far = cases.tie_strip(20010, "far").write(tmp_path / "far.gds")
    assert main([str(near)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 12 and lines[0].startswith("near LU.b: worst N+ point") and lines[0].endswith(": ok")
    assert "margin 0.010 um" in lines[0]

    assert main([str(far), str(near)]) == 1
    out = capsys.readouterr().out
    assert "far LU.b:" in out and "margin -0.010 um: VIOLATION" in out

    assert main([str(near), str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert "near LU.b" in captured.out and "absent.gds" in captured.err


def test_command_without_the_kit(tmp_path):
    path = cases.tie_strip(10000).write(tmp_path / "strip.gds")
    environment = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit"), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "aldlay.rules", str(path)], env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and not done.stdout
    assert "no kit ihp-sg13g2" in done.stderr


def test_a_chosen_cell(tmp_path):
    sketch = cases.tie_strip(19990, "outer")
    inner = sketch.layout.create_cell("inner")
    draw.rect(inner, sketch.tech, "Metal1", (0, 0, 500, 500))
    path = sketch.write(tmp_path / "two.gds")
    with pytest.raises(RulesError, match="exactly one top cell"):
        measure(path)
    assert measure(path, cell="inner")[0].text.startswith("no N+ area")
    with pytest.raises(RulesError, match="has no cell absent"):
        measure(path, cell="absent")


def test_a_slanted_area(tmp_path):
    """A triangle of N+ with 45 degree sides between two ties 1 um beyond its base corners; its
    worst points lie on the line x = 10 um, 11 um from both."""
    sketch = cases.Sketch("triangle")
    sketch.cell.shapes(draw.layer_index(sketch.layout, sketch.tech, "Activ")).insert(
        db.Polygon([db.Point(0, 0), db.Point(20000, 0), db.Point(10000, 10000)]))
    sketch.tie((-1000 - cases.TIE, 0, -1000, 10000))
    sketch.tie((21000, 0, 21000 + cases.TIE, 10000))
    distance, x, _ = tie_distance(findings(sketch, tmp_path)["LU.b"])
    assert distance == pytest.approx(11.0, abs=0.001)
    assert x == pytest.approx(10.0, abs=0.01)


def test_command_fails_when_the_search_is_cut_short(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(rules, "PIECE_LIMIT", 50)
    assert main([str(cases.three_ties().write(tmp_path / "three.gds"))]) == 2
    assert "not bounded within 1 nm in 50 pieces" in capsys.readouterr().err
