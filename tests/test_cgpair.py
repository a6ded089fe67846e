import pytest

from aldlay import centroid, cgpair, draw, matched, netlist, ratio
from test_matched import LIMITS, NMOS, PMOS, channels, labels, new_cell, shapes


def test_pair_of_the_test_cell(tech):
    cell = new_cell()
    drawn = cgpair.draw_common_gate(cell, PMOS, 10, 1, 2)
    assert drawn.pattern == "BxAAxB" and drawn.diode == "B"
    gates = channels(cell, tech)
    assert gates.count() == 8 and gates.area() == 8 * 10000 * 1000
    assert labels(cell, tech, "Metal3") == {"G"} and labels(cell, tech, "Metal2") == {"DA", "SA", "SB"}
    assert labels(cell, tech, "Metal1") == {"B"}
    activ, well = shapes(cell, tech, "Activ"), shapes(cell, tech, "NWell")
    assert (activ - well).is_empty()
    ties = activ - shapes(cell, tech, "pSD")
    assert ties.count() == 2 and (ties & shapes(cell, tech, "GatPoly")).is_empty()


def test_without_a_diode_every_drain_has_its_pin(tech):
    cell = new_cell()
    cgpair.draw_common_gate(cell, NMOS, 2, 1, 4, diode=None)
    assert labels(cell, tech, "Metal2") == {"G", "DA", "DB", "SA", "SB"} and not labels(cell, tech, "Metal3")
    assert shapes(cell, tech, "NWell").is_empty()


def test_the_devices_never_share_diffusion():
    columns = matched.column_roles("BxAAxB", cgpair.roles("B"))
    assert [letter for role, letter in columns] == ["B", "B", "B", "A", "A", "A", "B", "B", "B"]
    with pytest.raises(ValueError, match=r"pattern BAAB puts B beside A, which share no source or drain; put a dummy x"):
        matched.column_roles("BAAB", cgpair.roles("B"))


@pytest.mark.parametrize("units, pattern", [(2, "BxAAxB"), (4, "BBxAAAAxBB"), (6, "BBBxAAAAAAxBBB")])
def test_default_pattern(units, pattern):
    assert cgpair.default_pattern(units) == pattern


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_limit(inside, past, message):
    cgpair.draw_common_gate(new_cell(), *inside, 2)
    with pytest.raises(ValueError, match=message):
        cgpair.draw_common_gate(new_cell(), *past, 2)


@pytest.mark.parametrize("units, pattern, diode, message", [
    (0, None, "B", r"units a side 0 must be a whole number of at least 1"),
    (3, None, "B", r"units a side 3 must be even for the default pattern"),
    (2, None, "C", r"diode 'C' must be one of None, 'A' or 'B'"),
    (2, "BxAAxC", "B", r"must be one row over A, B and the inner dummy x"),
    (2, "BxAAxBB", "B", r"holds 3 units of B, not the 2 units a side"),
    (2, "BAAxB", "B", r"puts B beside A, which share no source or drain"),
    (2, "AAxBB", "B", r"pattern AAxBB puts the centroids of A and B .* nm apart"),
])
def test_pattern(units, pattern, diode, message):
    with pytest.raises(ValueError, match=message):
        cgpair.draw_common_gate(new_cell(), PMOS, 1, 1, units, pattern, diode)


def test_pattern_just_inside():
    cgpair.draw_common_gate(new_cell(), PMOS, 1, 1, 2, "AxBBxA", "A")
    cgpair.draw_common_gate(new_cell(), PMOS, 1, 1, 1, "AxB", common_centroid=False)
    cgpair.draw_common_gate(new_cell(), PMOS, 1, 1, 3, "BxAAAxBB", common_centroid=False)


def test_largest_drawing():
    cgpair.draw_common_gate(new_cell(), PMOS, 1, 10, 46, labels=False)
    with pytest.raises(ValueError, match=r"units a side 48 gives a drawing 1038.3 um across, over the largest 1000 um"):
        cgpair.draw_common_gate(new_cell(), PMOS, 1, 10, 48)


SCHEMATIC = ".subckt probe DA G SA SB B\nMM1 DA G SA B sg13_hv_pmos w=20u l=1u ng=2 m=1\n{second}\n.ends\n"


@pytest.mark.parametrize("second, message", [
    ("MM2 G G SB B sg13_hv_pmos w=20u l=2u ng=2 m=1", r"MM1 and MM2 .* are not the same device"),
    ("MM2 G DA SB B sg13_hv_pmos w=20u l=1u ng=2 m=1", r"MM1 and MM2 .* do not share one gate"),
    ("MM2 DB G SB B sg13_hv_pmos w=20u l=1u ng=2 m=1", r"MM2 in .* is not a diode, against diode='B'"),
])
def test_from_netlist_refuses(tmp_path, second, message):
    path = tmp_path / "probe.spice"
    path.write_text(SCHEMATIC.format(second=second))
    with pytest.raises(netlist.NetlistError, match=message):
        cgpair.from_netlist(path, "probe", "MM1", "MM2")


def test_from_netlist_refuses_a_diode_where_none_is_asked(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text(SCHEMATIC.format(second="MM2 G G SB B sg13_hv_pmos w=20u l=1u ng=2 m=1"))
    with pytest.raises(netlist.NetlistError, match=r"MM2 in .* is a diode, against diode=None"):
        cgpair.from_netlist(path, "probe", "MM1", "MM2", diode=None)


# AAxBB puts the two centroids three unit pitches apart, which the centroid tool must see.
def test_centroid_tool_fails_a_row_off_the_centroid(tmp_path):
    cell = new_cell("cg_off")
    drawn = cgpair.draw_common_gate(cell, PMOS, 10, 1, 2, "AAxBB", common_centroid=False)
    path = tmp_path / "cg_off.gds"
    draw.write(cell.layout(), path)
    assert centroid.main([str(path), "SA", "SB", "--limit", "5"]) == 1
    pitch = drawn.half.plan.pitch
    assert centroid.measure(path, ["SA", "SB"]).distance == pytest.approx(3 * pitch, abs=0.5)
    assert centroid.measure(path, ["SB", "SA"]).distance == pytest.approx(3 * pitch, abs=0.5)


def test_from_netlist_draws_into_a_given_cell(tmp_path):
    path = tmp_path / "probe.spice"
    path.write_text(SCHEMATIC.format(second="MM2 G G SB B sg13_hv_pmos w=20u l=1u ng=2 m=1"))
    cell = new_cell("pair_child")
    layout, drawn_in, drawn = cgpair.from_netlist(path, "probe", "MM1", "MM2", into=cell, labels=False)
    assert drawn_in is cell and layout is cell.layout()
    assert (drawn.pattern, drawn.units, drawn.unit_width, drawn.diode) == ("BxAAxB", 2, 10, "B")


@pytest.mark.parametrize("first, second, instances, message", [
    ("MM1 DA G SA B sg13_hv_pmos w=20u l=1u ng=2 m=2", "MM2 G G SB B sg13_hv_pmos w=20u l=1u ng=2 m=1", ("MM1", "MM2"),
     r"^MM1 in .* has m=2, but a matched row draws one unit for each finger; give the units as ng with m=1$"),
    ("MM1 DA G SA B sg13_hv_pmos w=20u l=1u ng=2 m=1", "MM2 G G SB B sg13_hv_pmos w=20u l=1u ng=2 m=3", ("MM1", "MM2"),
     r"^MM2 in .* has m=3"),
    ("MM1 DA G SA B sg13_hv_pmos w=20u l=1u ng=2 m=1", "MM2 G G SB B sg13_hv_pmos w=20u l=1u ng=2 m=1", ("MM2", "MM2"),
     r"^MM2 is given as both A and B$"),
    ("MM1 DA G SA B sg13_hv_pmos w=20u l=1u ng=2 m=1", "MM2 G G SB B2 sg13_hv_pmos w=20u l=1u ng=2 m=1", ("MM1", "MM2"),
     r"^MM1 and MM2 in .* have the bodies B and B2, but the pair has one body net$"),
])
def test_from_netlist_refuses_instances(tmp_path, first, second, instances, message):
    path = tmp_path / "probe.spice"
    path.write_text(f".subckt probe DA G SA SB B B2\n{first}\n{second}\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=message):
        cgpair.from_netlist(path, "probe", *instances)


# the matching notes compare the drain lines of the comparator's pair and sink row
def test_drain_lines_at_the_comparator_sizes():
    pair = cgpair.draw_common_gate(new_cell(), PMOS, 10, 1, 2, "BxAAxB", labels=False)
    sinks = ratio.draw_ratio(new_cell(), NMOS, 1, 10, 9, 7, "AAAABBBBxBAABBAAA", labels=False, lines=("DA", "S", "DB"),
                             line_space=1.0)
    for drawn, length in ((pair, 11340), (sinks, 197520)):
        box = drawn.terminals["DA"][1]
        assert box[2] - box[0] == length == drawn.half.activ[2] - drawn.half.activ[0]
    drains = [box for box in pair.half.lines["G"] if box[3] < 0]
    assert drains and drains[0][2] - drains[0][0] >= 11340
