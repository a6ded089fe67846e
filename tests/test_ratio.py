from fractions import Fraction

import klayout.db as db
import pytest

from aldlay import centroid, draw, matched, mos, netlist, ratio, ringcheck
from test_matched import LIMITS, NMOS, PMOS, channels, labels, new_cell, shapes

CELL_PATTERN = "AAAABBBBxBAABBAAA"


def test_ratio_of_the_test_cell(tech):
    cell = new_cell()
    drawn = ratio.draw_ratio(cell, NMOS, 1, 10, 9, 7, CELL_PATTERN)
    gates = channels(cell, tech)
    assert gates.count() == 9 + 7 + 1 + 2 and gates.area() == 19 * 1000 * 10000
    assert labels(cell, tech, "Metal2") == {"G", "DA", "DB", "S"} and labels(cell, tech, "Metal1") == {"B"}
    assert shapes(cell, tech, "NWell").is_empty()
    assert (shapes(cell, tech, "Activ") - shapes(cell, tech, "ThickGateOx")).is_empty()
    assert drawn.pattern == CELL_PATTERN


def test_pmos_ratio_sits_in_its_well(tech):
    cell = new_cell()
    ratio.draw_ratio(cell, PMOS, 1, 1, 8, 7, labels=False)
    assert (shapes(cell, tech, "Activ") - shapes(cell, tech, "NWell")).is_empty()


def test_inner_dummy_takes_its_neighbours_nets():
    columns = matched.column_roles(CELL_PATTERN, ratio.ROLES)
    dummy = CELL_PATTERN.index(matched.DUMMY) + 1
    assert columns[dummy] == ("S", "B") and columns[dummy + 1] == ("D", "B")
    assert columns[0] == ("D", "A") and columns[-1] == ("S", "A")


@pytest.mark.parametrize("a_units, b_units, dummies", [(9, 7, 1), (7, 9, 1), (8, 7, 0), (7, 8, 0), (4, 3, 2), (2, 1, 2), (10, 10, 0)])
def test_default_rows_are_common_centroid(a_units, b_units, dummies):
    row = ratio.default_pattern(a_units, b_units)
    assert (row.count("A"), row.count("B"), row.count(matched.DUMMY)) == (a_units, b_units, dummies)
    assert ratio.centroid_offset(row) == 0
    matched.column_roles(row, ratio.ROLES)


def test_default_row_of_the_test_cell():
    assert ratio.default_pattern(9, 7) == CELL_PATTERN


@pytest.mark.parametrize("a_units, b_units, message", [
    (3, 1, r"no row of 3 A and 1 B units with up to 2 inner dummies is common-centroid"),
    (1, 1, r"no row of 1 A and 1 B units"),
    (13, 12, r"25 units is over the 24 for which a default pattern is searched"),
])
def test_default_row_refused(a_units, b_units, message):
    with pytest.raises(ValueError, match=message):
        ratio.default_pattern(a_units, b_units)


def test_one_unit_just_inside():
    assert ratio.draw_ratio(new_cell(), NMOS, 1, 0.45, 1, 2).pattern == "BxAxB"
    assert ratio.draw_ratio(new_cell(), NMOS, 1, 0.45, 2, 1).pattern == "AxBxA"


def test_search_limit_just_inside():
    assert ratio.centroid_offset(ratio.default_pattern(12, 12)) == 0


@pytest.mark.parametrize("row, offset", [(CELL_PATTERN, 0), ("AAB", Fraction(3, 2)), ("BAA", Fraction(3, 2)), ("AxBA", Fraction(1, 2)), ("ABxBA", 0), ("ABB", Fraction(3, 2))])
def test_centroid_offset(row, offset):
    assert ratio.centroid_offset(row) == offset


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_ratio_limit(inside, past, message):
    ratio.draw_ratio(new_cell(), *inside, 8, 7)
    with pytest.raises(ValueError, match=message):
        ratio.draw_ratio(new_cell(), *past, 8, 7)


@pytest.mark.parametrize("a_units, b_units, pattern, message", [
    (0, 7, None, r"A units 0 must be a whole number of at least 1"),
    (8, 0, None, r"B units 0 must be a whole number of at least 1"),
    (8, 7.0, None, r"B units 7.0 must be a whole number"),
    (2, 1, "AAC", r"must be one row over A, B and the inner dummy x"),
    (2, 1, "", r"must be one row over A, B and the inner dummy x"),
    (2, 1, "ABB", r"holds 1 units of A, not 2"),
    (2, 1, "xABA", r"must begin and end with a device"),
    (2, 2, "AxxBBA", r"hold no two dummies side by side"),
    (2, 2, "ABAB", r"pattern ABAB puts two devices on one drain column"),
])
def test_ratio_pattern(a_units, b_units, pattern, message):
    with pytest.raises(ValueError, match=message):
        ratio.draw_ratio(new_cell(), NMOS, 1, 0.45, a_units, b_units, pattern)


def test_ratio_refuses_a_row_off_the_centroid(tech):
    pitch = mos.FingerPlan(tech, NMOS, 1000, 10000, 1, "top").pitch
    with pytest.raises(ValueError, match=rf"pattern AAAAAAAAABBBBBBB puts the centroids of A and B {8 * pitch}"):
        ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, "AAAAAAAAABBBBBBB")
    assert ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, "AAAAAAAAABBBBBBB", common_centroid=False).pattern


def test_largest_drawing():
    ratio.draw_ratio(new_cell(), NMOS, 1, 10, 47, 47, "A" * 47 + "B" * 47, common_centroid=False, labels=False)
    with pytest.raises(ValueError, match=r"A and B units 95 gives a drawing 1007.16 um across, over the largest 1000 um"):
        ratio.draw_ratio(new_cell(), NMOS, 1, 10, 48, 47, "A" * 48 + "B" * 47, common_centroid=False)


def test_from_netlist_refuses_unlike_units(tmp_path):
    path = tmp_path / "unlike.spice"
    path.write_text(".subckt unlike DA DB G S B\n"
                    "MM1 DA G S B sg13_hv_nmos w=9u l=10u ng=9 m=1\n"
                    "MM2 DB G S B sg13_hv_nmos w=7u l=10u ng=14 m=1\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"MM1 and MM2 .* do not share one unit"):
        ratio.from_netlist(path, "unlike", "MM1", "MM2")


# The centroid tool must see the gap that centroid_offset predicts: 8 pitches between A and B.
def test_centroid_tool_fails_a_row_off_the_centroid(tmp_path, tech, capsys):
    cell = new_cell("ratio_off")
    ratio.draw_ratio(cell, NMOS, 1, 10, 9, 7, "AAAAAAAAABBBBBBB", common_centroid=False)
    path = tmp_path / "ratio_off.gds"
    draw.write(cell.layout(), path)
    assert centroid.main([str(path), "DA", "DB", "--limit", "5"]) == 1
    pitch = mos.FingerPlan(tech, NMOS, 1000, 10000, 1, "top").pitch
    assert centroid.measure(path, ["DA", "DB"]).distance == pytest.approx(8 * pitch, abs=0.5)
    assert centroid.measure(path, ["DB", "DA"]).distance == pytest.approx(8 * pitch, abs=0.5)


def test_centroid_tool_passes_the_default_row(tmp_path):
    cell = new_cell("ratio_on")
    ratio.draw_ratio(cell, NMOS, 1, 10, 9, 7)
    path = tmp_path / "ratio_on.gds"
    draw.write(cell.layout(), path)
    assert centroid.main([str(path), "DA", "DB", "--limit", "5"]) == 0


def test_lines_in_the_order_given_and_the_space_given(tech):
    drawn = ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, CELL_PATTERN, lines=("DA", "S", "DB"), line_space=1.0)
    tops = {net: box[3] for net, (_, box) in drawn.terminals.items() if net in ratio.LINES}
    assert tops["DA"] > tops["S"] > tops["DB"]
    line = drawn.terminals["DA"][1][3] - drawn.terminals["DA"][1][1]
    assert tops["DA"] - tops["S"] == tops["S"] - tops["DB"] == line + 1000
    default = ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, CELL_PATTERN)
    tops = {net: box[3] for net, (_, box) in default.terminals.items() if net in ratio.LINES}
    assert tops["DA"] > tops["DB"] > tops["S"] and tops["DA"] - tops["DB"] == line + tech.nm("Mn_e")


@pytest.mark.parametrize("lines, line_space, message", [
    (("DA", "DB"), None, r"lines \('DA', 'DB'\) must order DA, DB, S"),
    (("DA", "DA", "S"), None, r"must order DA, DB, S"),
    ("DADBS", None, r"must order DA, DB, S"),
    (None, None, r"^lines None must order DA, DB, S$"),
    (5, None, r"^lines 5 must order DA, DB, S$"),
    (("DA", "DB", 5), None, r"^lines \('DA', 'DB', 5\) must order DA, DB, S$"),
    (ratio.LINES, 0.235, r"line space 0.235 um is under the 0.24 um of Mn.e"),
    (ratio.LINES, 0.2425, r"line space 0.2425 um is off the 5 nm grid"),
    (ratio.LINES, 1e308, r"line space 1e\+308 um"),
    (ratio.LINES, 1e20, r"line space 1e\+20 um"),
    (ratio.LINES, "1", r"line space '1' must be a finite number"),
])
def test_lines_refused(lines, line_space, message):
    with pytest.raises(ValueError, match=message):
        ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, CELL_PATTERN, lines=lines, line_space=line_space)


def test_line_space_at_the_rule_is_drawn(tech):
    ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, CELL_PATTERN, line_space=tech.rule("Mn_e"))


NETLIST = ".subckt sinks DA DB G S B\n{first}\n{second}\n.ends\n"
FIRST = "MM1 DA G S B sg13_hv_nmos w=9u l=10u ng=9 m=1"
SECOND = "MM2 DB G S B sg13_hv_nmos w=7u l=10u ng=7 m=1"


def sinks(tmp_path, first=FIRST, second=SECOND):
    path = tmp_path / "sinks.spice"
    path.write_text(NETLIST.format(first=first, second=second))
    return path


def test_from_netlist_draws_the_default_row_into_a_given_cell(tmp_path):
    cell = new_cell("sinks_child")
    layout, drawn_in, drawn = ratio.from_netlist(sinks(tmp_path), "sinks", "MM1", "MM2", into=cell, labels=False,
                                                 lines=("DA", "S", "DB"), line_space=1.0)
    assert drawn_in is cell and layout is cell.layout()
    assert (drawn.pattern, drawn.a_units, drawn.b_units, drawn.unit_width) == (CELL_PATTERN, 9, 7, 1)
    assert drawn.terminals["DA"][1][3] > drawn.terminals["S"][1][3] > drawn.terminals["DB"][1][3]


@pytest.mark.parametrize("first, second, instances, message", [
    (FIRST.replace("m=1", "m=2"), SECOND, ("MM1", "MM2"), r"^MM1 in .* has m=2, but a matched row draws one unit for each finger"),
    (FIRST, SECOND.replace("m=1", "m=2"), ("MM1", "MM2"), r"^MM2 in .* has m=2"),
    (FIRST, SECOND, ("MM1", "MM1"), r"^MM1 is given as both A and B$"),
    ("MM1 G G S B sg13_hv_nmos w=9u l=10u ng=9 m=1", SECOND, ("MM1", "MM2"), r"^MM1 in .* has its drain on its gate G, but neither"),
    (FIRST, "MM2 G G S B sg13_hv_nmos w=7u l=10u ng=7 m=1", ("MM1", "MM2"), r"^MM2 in .* has its drain on its gate G"),
    (FIRST, "MM2 DB G2 S B sg13_hv_nmos w=7u l=10u ng=7 m=1", ("MM1", "MM2"), r"^MM1 and MM2 in .* have the gates G and G2, but a ratio row has one gate net$"),
    (FIRST, "MM2 DB G S2 B sg13_hv_nmos w=7u l=10u ng=7 m=1", ("MM1", "MM2"), r"have the sources S and S2, but a ratio row has one source net$"),
    (FIRST, "MM2 DB G S B2 sg13_hv_nmos w=7u l=10u ng=7 m=1", ("MM1", "MM2"), r"have the bodies B and B2, but a ratio row has one body net$"),
    (FIRST, "MM2 DA G S B sg13_hv_nmos w=7u l=10u ng=7 m=1", ("MM1", "MM2"), r"^MM1 and MM2 in .* share the drain DA, but a ratio row has a drain line for each device$"),
])
def test_from_netlist_refuses_what_the_row_cannot_draw(tmp_path, first, second, instances, message):
    with pytest.raises(netlist.NetlistError, match=message):
        ratio.from_netlist(sinks(tmp_path, first, second), "sinks", *instances)


# The lines below the row count in its height, which the largest drawing holds.
def test_widest_line_space(tech):
    default = new_cell()
    ratio.draw_ratio(default, PMOS, 0.3, 0.45, 2, 2, labels=False)
    widest = (mos.LARGEST_UM * 1000 - default.bbox().height()) // 2 + tech.nm("Mn_e")
    widest -= widest % tech.grid
    cell = new_cell()
    ratio.draw_ratio(cell, PMOS, 0.3, 0.45, 2, 2, labels=False, line_space=widest / 1000)
    assert cell.bbox().height() <= mos.LARGEST_UM * 1000
    past = (widest + tech.grid) / 1000
    with pytest.raises(ValueError, match=rf"^line space {past:.10g} um gives a drawing 1000.01 um across, over the largest 1000 um"):
        ratio.draw_ratio(new_cell(), PMOS, 0.3, 0.45, 2, 2, line_space=past)


# folded rows

FOLD_PATTERN = "ABBAAB/ABxAA/ABBAAB"


def draw_fold(tmp_path, name, *options, **keywords):
    cell = new_cell(name)
    fold = ratio.draw_folded(cell, NMOS, 1, 10, 9, 7, *options, **keywords)
    path = tmp_path / f"{name}.gds"
    draw.write(cell.layout(), path)
    return fold, cell, path


def test_folded_test_cell_is_common_centroid_on_the_drawing(tmp_path):
    fold, _, path = draw_fold(tmp_path, "fold_on")
    assert fold.pattern == FOLD_PATTERN
    assert centroid.main([str(path), "DA", "DB", "--limit", "5"]) == 0
    assert centroid.measure(path, ["DA", "DB"]).distance < 0.001
    assert centroid.measure(path, ["DB", "DA"]).distance < 0.001


def test_folded_test_cell_size(tmp_path, tech):
    fold, cell, _ = draw_fold(tmp_path, "fold_size", FOLD_PATTERN)
    box = cell.bbox()
    assert (box.width(), box.height()) == (86520, 14700)
    assert (fold.row_pitch, fold.line_space) == (4150, 720)
    gates = channels(cell, tech)
    assert gates.count() == 9 + 7 + 1 + 6 and gates.area() == 23 * 1000 * 10000
    assert labels(cell, tech, "Metal3") == {"G", "DA", "DB", "S"} and labels(cell, tech, "Metal1") == {"B"}


def test_folded_lines_in_the_order_given(tmp_path):
    fold, _, _ = draw_fold(tmp_path, "fold_lines")
    shared = {net: max(box[3] for box in fold.lines[net]) for net in ratio.LINES}
    assert shared["DA"] > shared["S"] > shared["DB"]
    fold, _, _ = draw_fold(tmp_path, "fold_lines_given", lines=("DA", "DB", "S"), line_space=1.0)
    shared = {net: max(box[3] for box in fold.lines[net]) for net in ratio.LINES}
    assert shared["DA"] > shared["DB"] > shared["S"] and fold.line_space == 1000


# The centroid tool must measure the gap that folded_offset predicts, in either order of the nets.
def test_centroid_tool_fails_a_fold_off_the_centroid(tmp_path, tech):
    pattern = "BAABBA/ABxAA/BAABBA"
    offset_x, offset_y = ratio.folded_offset(pattern.split("/"))
    assert offset_x and not offset_y
    pitch = mos.FingerPlan(tech, NMOS, 1000, 10000, 1, "top").pitch
    with pytest.raises(ValueError, match=rf"pattern {pattern} puts the centroids of A and B {float(offset_x * pitch):g} nm apart"):
        ratio.draw_folded(new_cell(), NMOS, 1, 10, 9, 7, pattern)
    _, _, path = draw_fold(tmp_path, "fold_off", pattern, common_centroid=False)
    assert centroid.main([str(path), "DA", "DB", "--limit", "5"]) == 1
    assert centroid.measure(path, ["DA", "DB"]).distance == pytest.approx(float(offset_x * pitch), abs=0.5)
    assert centroid.measure(path, ["DB", "DA"]).distance == pytest.approx(float(offset_x * pitch), abs=0.5)


@pytest.mark.parametrize("pattern, message", [
    ("AABBAA/ABxAA/BBAABB", r"pattern AABBAA/ABxAA/BBAABB holds 4 units of A in its top row and 2 in its bottom row"),
    ("BBAABB/ABxAA/AABBAA", r"pattern BBAABB/ABxAA/AABBAA holds 2 units of A in its top row and 4 in its bottom row"),
    ("ABBAAB/ABxAA/BAABBA", r"pattern ABBAAB/ABxAA/BAABBA has a bottom row that does not mirror its top row"),
    ("BAABBA/ABxAA/ABBAAB", r"pattern BAABBA/ABxAA/ABBAAB has a bottom row that does not mirror its top row"),
])
def test_fold_refuses_unequal_or_unmirrored_outer_rows(pattern, message):
    with pytest.raises(ValueError, match=message):
        ratio.draw_folded(new_cell(), NMOS, 1, 10, 9, 7, pattern)


@pytest.mark.parametrize("pattern, message", [
    ("ABBAAB/ABxAA", r"must be three rows such as"),
    ("ABBAAB/ABxAA/ABBAAB/A", r"must be three rows such as"),
    (("ABBAAB", "ABxAA", "ABBAAB"), r"must be three rows such as"),
    ("ABBAAB//ABBAAB", r"must be three rows over A, B and the inner dummy x"),
    ("ABBAAB/ABCAA/ABBAAB", r"must be three rows over A, B and the inner dummy x"),
    ("ABBAAB/ABxAB/ABBAAB", r"holds 8 units of A, not 9"),
    ("ABBAAB/ABAxA/ABBAAB", r"pattern ABAxA puts two devices on one drain column"),
    ("ABBAAB/ABxAAx/ABBAAB", r"must begin and end with a device"),
    ("ABBAAB/AxBxAA/ABBAAB", r"has 6 places in its top row and 6 in its middle row; they must differ by an odd number"),
])
def test_fold_refuses_a_garbled_pattern(pattern, message):
    with pytest.raises(ValueError, match=message):
        ratio.draw_folded(new_cell(), NMOS, 1, 10, 9, 7, pattern)


# Two rows are common-centroid in y only when each device has one share of its units in the
# top row; for 9 and 7 units that needs all or none, and the best split misses by 1/63 of a pitch.
def test_two_rows_cannot_hold_nine_and_seven_in_common_centroid(tmp_path):
    misses = {(top_a, top_b): abs(Fraction(top_a, 9) - Fraction(top_b, 7))
              for top_a in range(10) for top_b in range(8) if 0 < top_a + top_b < 16}
    assert min(misses.values()) == Fraction(1, 63)
    assert [split for split, miss in misses.items() if miss == 0] == []
    # even at the least row pitch two rows could have, one unit width, that is over the 5 nm limit
    assert 1000 / 63 > 5
    fold, _, _ = draw_fold(tmp_path, "fold_pitch")
    assert fold.row_pitch / 63 == pytest.approx(65.87, abs=0.01)


@pytest.mark.parametrize("a_units, b_units, pattern", [
    (9, 7, FOLD_PATTERN), (7, 9, "ABBAAB/BBxAB/ABBAAB"), (8, 7, "ABBAAB/BAA/ABBAAB"), (5, 3, "AB/ABxAA/AB"),
])
def test_default_folds_are_common_centroid(a_units, b_units, pattern):
    assert ratio.folded_pattern(a_units, b_units) == pattern
    rows = ratio.read_folded(pattern, a_units, b_units)
    assert ratio.folded_offset(rows) == (0, 0)


@pytest.mark.parametrize("a_units, b_units, message", [
    (1, 1, r"no three rows of 1 A and 1 B units"),
    (19, 18, r"37 units is over the 36 for which a default folded pattern is searched"),
])
def test_default_fold_refused(a_units, b_units, message):
    with pytest.raises(ValueError, match=message):
        ratio.folded_pattern(a_units, b_units)


def test_fold_search_limit_just_inside():
    rows = ratio.read_folded(ratio.folded_pattern(17, 17), 17, 17)
    assert ratio.folded_offset(rows) == (0, 0)


# A folded row needs half its unit pitch on the grid: L 0.46 um gives 840 nm, 0.455 um gives 835 nm.
def test_fold_unit_length_on_the_double_grid():
    ratio.draw_folded(new_cell(), NMOS, 1, 0.46, 9, 7)
    with pytest.raises(ValueError, match=r"unit length 0.455 um gives a unit pitch of 835 nm, whose half is off the 5 nm grid"):
        ratio.draw_folded(new_cell(), NMOS, 1, 0.455, 9, 7)


# The body spines follow the widest row, whether that is the middle or the outer ones, and every
# tie must still reach the pin B.
@pytest.mark.parametrize("pattern, widest", [(FOLD_PATTERN, 0), ("AABxAA/BBxABBB/AABxAA", 1)])
def test_fold_spine_follows_the_widest_row(tmp_path, tech, pattern, widest):
    fold, _, path = draw_fold(tmp_path, "fold_spine", pattern)
    width = fold.halves[0].activ[2]
    lefts = [(width - half.activ[2]) // 2 for half in fold.halves]
    assert min(lefts) == lefts[widest] and lefts[widest] != lefts[1 - widest]
    assert fold.terminals["B"][1][2] == lefts[widest] - tech.nm("Mn_e")
    assert ringcheck.main([str(path), "--rings", "0"]) == 0
    assert centroid.main([str(path), "DA", "DB", "--limit", "5"]) == 0


def test_pmos_fold_sits_in_one_well(tech):
    cell = new_cell()
    ratio.draw_folded(cell, PMOS, 1, 1, 8, 7, labels=False)
    well = shapes(cell, tech, "NWell")
    assert well.count() == 1 and (shapes(cell, tech, "Activ") - well).is_empty()


def test_from_netlist_draws_a_folded_pattern(tmp_path):
    path = tmp_path / "sinks.spice"
    path.write_text(".subckt sinks DA DB G S B\n"
                    "MM1 DA G S B sg13_hv_nmos w=9u l=10u ng=9 m=1\n"
                    "MM2 DB G S B sg13_hv_nmos w=7u l=10u ng=7 m=1\n.ends\n")
    _, cell, drawn = ratio.from_netlist(path, "sinks", "MM1", "MM2", pattern=FOLD_PATTERN)
    assert isinstance(drawn, ratio.Fold) and drawn.rows == ("ABBAAB", "ABxAA", "ABBAAB") and cell.name == "sinks"
    _, _, drawn = ratio.from_netlist(path, "sinks", "MM1", "MM2", pattern=CELL_PATTERN)
    assert isinstance(drawn, ratio.Ratio)


# The line space is widened until the ties between the middle and bottom rows are Act.b apart:
# 0.72 um at these units, so 0.715 um is widened and 0.725 um is kept.
@pytest.mark.parametrize("line_space, drawn, row_pitch", [(None, 720, 4150), (0.715, 720, 4150), (0.72, 720, 4150), (0.725, 725, 4160)])
def test_fold_line_space_is_widened_to_one_row_pitch(tech, line_space, drawn, row_pitch):
    fold = ratio.draw_folded(new_cell(), NMOS, 1, 10, 9, 7, line_space=line_space)
    assert (fold.line_space, fold.row_pitch) == (drawn, row_pitch)
    top, middle, bottom = fold.halves
    shift = top.lines["DA"][0][1] + middle.lines["DA"][0][3]
    assert 2 * 1000 - shift - middle.ties[0][3] - bottom.ties[0][3] >= tech.nm("Act_b")


@pytest.mark.parametrize("line_space, message", [
    (0.235, r"line space 0.235 um is under the 0.24 um of Mn.e"),
    (1e20, r"line space 1e\+20 um"),
])
def test_fold_line_space_refused(line_space, message):
    with pytest.raises(ValueError, match=message):
        ratio.draw_folded(new_cell(), NMOS, 1, 10, 9, 7, line_space=line_space)
