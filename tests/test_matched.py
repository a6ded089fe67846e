from fractions import Fraction

import klayout.db as db
import pytest

from aldlay import draw, matched, mirror, netlist, pair

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell", "ThickGateOx")

LAYOUTS = []


def new_cell(name="probe"):
    LAYOUTS.append(draw.new_layout())
    return LAYOUTS[-1].create_cell(name)


def shapes(cell, tech, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), tech, name, purpose))).merged()


def labels(cell, tech, metal):
    return {text.string for text in db.Texts(cell.shapes(draw.layer_index(cell.layout(), tech, metal, "text"))).each()}


def channels(cell, tech):
    return shapes(cell, tech, "Activ") & shapes(cell, tech, "GatPoly")


# The column beyond an end dummy takes the other role of the column inside it, so no dummy has
# its source and drain on one net (AABB and A end in a drain).
@pytest.mark.parametrize("sequence, owners", [
    ("ABBA", [None, "A", None, "B", None, "A", None]),
    ("AABB", ["A", None, "A", None, "B", None, "B"]),
    ("A", ["A", None, "A", None]),
    ("IOOI", [None, "I", None, "O", None, "I", None]),
])
def test_column_owners(sequence, owners):
    assert matched.column_owners(sequence) == owners


@pytest.mark.parametrize("sequence", ["ABBA", "AABB", "A", "AB", "AAAABBBBxBAABBAAA", "AxB", "ABBxAB"])
def test_no_dummy_has_one_net_on_both_sides(sequence):
    columns = matched.column_roles(sequence)
    gates = [None] + list(sequence) + [None]
    for index, letter in enumerate(gates):
        if letter in (None, matched.DUMMY):
            assert columns[index][0] != columns[index + 1][0]


def test_two_devices_never_share_a_drain():
    for sequence in ("ABAB", "AABA", "IOIO"):
        with pytest.raises(ValueError, match=rf"pattern {sequence} puts two devices on one drain column"):
            matched.column_owners(sequence)


def test_pair_of_the_test_cell(tech):
    cell = new_cell()
    drawn = pair.draw_pair(cell, NMOS, 2, 2, 4)
    assert drawn.pattern == ("ABBA", "BAAB")
    gates = channels(cell, tech)
    assert gates.count() == 12 and gates.area() == 12 * 2000 * 2000
    assert labels(cell, tech, "Metal3") == {"G1", "G2", "D1", "D2"}
    assert labels(cell, tech, "Metal2") == {"S"} and labels(cell, tech, "Metal1") == {"B"}
    assert shapes(cell, tech, "NWell").is_empty()
    assert (shapes(cell, tech, "Activ") - shapes(cell, tech, "ThickGateOx")).is_empty()


def test_pair_wiring_is_the_same_for_both_devices(tech):
    """Turned by 180 degrees about its middle, the drawn pair covers itself on every layer."""
    cell = new_cell()
    drawn = pair.draw_pair(cell, NMOS, 2, 2, 4, labels=False)
    upper = drawn.halves[0]
    turn = db.Trans(2, False, upper.activ[0] + upper.activ[2], 2 * upper.centre)
    for name in LAYERS:
        region = shapes(cell, tech, name)
        assert (region ^ region.transformed(turn)).is_empty(), name


def test_pair_rows_face_each_other(tech):
    cell = new_cell()
    pair.draw_pair(cell, NMOS, 1, 0.45, 8, labels=False)
    rows = shapes(cell, tech, "Activ") - shapes(cell, tech, "pSD")
    assert rows.count() == 2
    assert channels(cell, tech).count() == 2 * (8 + 2)


def test_pmos_pair_sits_in_its_well(tech):
    cell = new_cell()
    pair.draw_pair(cell, PMOS, 1, 0.4, 4, labels=False)
    activ, well = shapes(cell, tech, "Activ"), shapes(cell, tech, "NWell")
    assert (activ - well).is_empty()
    ties = activ - shapes(cell, tech, "pSD")
    assert ties.count() == 2 and (ties & shapes(cell, tech, "GatPoly")).is_empty()


def test_mirror_of_the_test_cell(tech):
    cell = new_cell()
    drawn = mirror.draw_mirror(cell, PMOS, 4, 2, 2, 2)
    assert drawn.pattern == "IOOI"
    gates = channels(cell, tech)
    assert gates.count() == 6 and gates.area() == 6 * 4000 * 2000
    assert labels(cell, tech, "Metal3") == {"IN"} and labels(cell, tech, "Metal2") == {"OUT", "S"}
    assert (shapes(cell, tech, "Activ") - shapes(cell, tech, "NWell")).is_empty()


@pytest.mark.parametrize("input_units, output_units, pattern", [
    (2, 2, "IOOI"), (2, 4, "OOIIOO"), (4, 2, "IIOOII"), (2, 6, "OOOIIOOO"), (4, 4, "IOOIIOOI"), (1, 2, None),
])
def test_mirror_ratios(tech, input_units, output_units, pattern):
    if pattern is None:
        with pytest.raises(ValueError, match=rf"no common-centroid row holds {input_units} input and {output_units} output units"):
            mirror.default_pattern(input_units, output_units)
        return
    assert mirror.default_pattern(input_units, output_units) == pattern
    cell = new_cell()
    mirror.draw_mirror(cell, NMOS, 1, 0.45, input_units, output_units, labels=False)
    assert channels(cell, tech).count() == input_units + output_units + 2


def test_mirror_search_limit():
    assert mirror.default_pattern(12, 12).count("I") == 12
    with pytest.raises(ValueError, match=r"25 units is over the 24 for which a default pattern is searched"):
        mirror.default_pattern(13, 12)


# Each limit: just inside builds, just past raises with the parameter and the limit in the message.
LIMITS = {
    "narrowest": ((NMOS, 0.3, 0.45), (NMOS, 0.295, 0.45), r"unit width 0.295 um is under the minimum 0.3 um"),
    "widest": ((NMOS, 10, 0.45), (NMOS, 10.005, 0.45), r"unit width 10.005 um is over the 10 um of the kit's model range"),
    "shortest nmos": ((NMOS, 1, 0.45), (NMOS, 1, 0.445), r"unit length 0.445 um is under the minimum 0.45 um"),
    "shortest pmos": ((PMOS, 1, 0.4), (PMOS, 1, 0.395), r"unit length 0.395 um is under the minimum 0.4 um"),
    "longest": ((PMOS, 1, 10), (PMOS, 1, 10.005), r"unit length 10.005 um is over the 10 um of the kit's model range"),
    "length grid": ((NMOS, 1, 0.455), (NMOS, 1, 0.452), r"unit length 0.452 um is off the 5 nm grid"),
    "width grid": ((NMOS, 1.005, 0.45), (NMOS, 1.002, 0.45), r"unit width 1.002 um is off the 5 nm grid"),
}


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_pair_limit(inside, past, message):
    pair.draw_pair(new_cell(), *inside, 4)
    with pytest.raises(ValueError, match=message):
        pair.draw_pair(new_cell(), *past, 4)


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_mirror_limit(inside, past, message):
    mirror.draw_mirror(new_cell(), *inside, 2, 2)
    with pytest.raises(ValueError, match=message):
        mirror.draw_mirror(new_cell(), *past, 2, 2)


def test_device_type():
    for model in ("sg13_lv_nmos", "nokit_nmos"):
        with pytest.raises(ValueError, match=r"device type .* is unknown"):
            pair.draw_pair(new_cell(), model, 1, 0.45, 4)
        with pytest.raises(ValueError, match=r"device type .* is unknown"):
            mirror.draw_mirror(new_cell(), model, 1, 0.45, 2, 2)


@pytest.mark.parametrize("units, pattern, message", [
    (0, None, r"units a side 0 must be a whole number of at least 1"),
    (2.0, None, r"units a side 2.0 must be a whole number of at least 1"),
    (6, None, r"units a side 6 must be a multiple of 4 for the default pattern"),
    (4, "ABBA", r"pattern 'ABBA' must have two rows"),
    (4, "ABBA/BAAB/ABBA", r"must have two rows"),
    (4, "ABBA/BAA", r"must be two rows of equal length over A and B"),
    (4, "ABCA/BAAB", r"must be two rows of equal length over A and B"),
    (4, "ABBB/BAAB", r"holds 3 units of A, not the 4 units a side"),
    (2, "ABBA/BAAB", r"holds 4 units of A, not the 2 units a side"),
    (4, "ABAB/BABA", r"pattern ABAB puts two devices on one drain column"),
])
def test_pair_pattern(units, pattern, message):
    with pytest.raises(ValueError, match=message):
        pair.draw_pair(new_cell(), NMOS, 1, 0.45, units, pattern)


def test_pair_pattern_just_inside():
    pair.draw_pair(new_cell(), NMOS, 1, 0.45, 4, "AABB/AABB")
    pair.draw_pair(new_cell(), NMOS, 1, 0.45, 2, "AB/BA")
    pair.draw_pair(new_cell(), NMOS, 1, 0.45, 8)
    pair.draw_pair(new_cell(), NMOS, 1, 0.45, 1, "A/B")


@pytest.mark.parametrize("input_units, output_units, pattern, message", [
    (0, 2, None, r"input units 0 must be a whole number of at least 1"),
    (2, 0, None, r"output units 0 must be a whole number of at least 1"),
    (2, 2, "IOOX", r"must be one row over I and O"),
    (2, 2, "", r"must be one row over I and O"),
    (2, 2, "IOOO", r"holds 1 units of I, not 2"),
    (2, 2, "IOIO", r"pattern IOIO puts two devices on one drain column"),
])
def test_mirror_pattern(input_units, output_units, pattern, message):
    with pytest.raises(ValueError, match=message):
        mirror.draw_mirror(new_cell(), NMOS, 1, 0.45, input_units, output_units, pattern)


def test_from_netlist_refuses_unlike_devices(tmp_path):
    path = tmp_path / "unlike.spice"
    path.write_text(".subckt unlike D1 D2 G1 G2 S B\n"
                    "MM1 D1 G1 S B sg13_hv_nmos w=8u l=2u ng=4 m=1\n"
                    "MM2 D2 G2 S B sg13_hv_nmos w=8u l=1u ng=4 m=1\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"MM1 and MM2 .* are not the same device"):
        pair.from_netlist(path, "unlike", "MM1", "MM2")
    with pytest.raises(netlist.NetlistError, match=r"has no device MM3"):
        pair.from_netlist(path, "unlike", "MM1", "MM3")
    with pytest.raises(netlist.NetlistError, match=r"MM1 and MM2 .* do not share one unit"):
        mirror.from_netlist(path, "unlike", "MM1", "MM2")


@pytest.mark.parametrize("row, offset", [("IOOI", 0), ("IOOO", 2), ("OOOI", 2), ("IIOO", 2), ("OOIOOIOO", 0), ("IOOIIO", Fraction(1, 3))])
def test_centroid_offset(row, offset):
    assert mirror.centroid_offset(row) == offset


def test_mirror_refuses_a_row_off_the_centroid():
    message = r"pattern IOOO puts the centroids of I and O 4760 nm apart; draw 2 to 6 instead, which has the " \
              r"common-centroid row OOOIIOOO; to draw it anyway, pass common_centroid=False"
    with pytest.raises(ValueError, match=message):
        mirror.draw_mirror(new_cell(), NMOS, 1, 2, 1, 3, "IOOO")
    with pytest.raises(ValueError, match=r"pattern OOOI puts the centroids of I and O 4760 nm apart"):
        mirror.draw_mirror(new_cell(), NMOS, 1, 2, 1, 3, "OOOI")
    with pytest.raises(ValueError, match=r"pattern IIOO puts .* the row IOOI of the same units is common-centroid"):
        mirror.draw_mirror(new_cell(), NMOS, 1, 2, 2, 2, "IIOO")
    assert mirror.draw_mirror(new_cell(), NMOS, 1, 2, 1, 3, "IOOO", common_centroid=False).pattern == "IOOO"
    assert mirror.draw_mirror(new_cell(), NMOS, 1, 2, 2, 6).pattern == "OOOIIOOO"


@pytest.mark.parametrize("input_units, output_units, advice", [
    (1, 3, "draw 2 to 6 instead, which has the common-centroid row OOOIIOOO"),
    (1, 2, "draw 2 to 4 instead, which has the common-centroid row OOIIOO"),
    (3, 5, "draw 6 to 10 instead"),
    (1, 23, "no multiple of 1 to 23 up to 24 units has one either"),
])
def test_mirror_without_a_default_row(input_units, output_units, advice):
    with pytest.raises(ValueError, match=rf"^no common-centroid row holds {input_units} input and {output_units} output "
                                         rf"units with shared diffusion; {advice}"):
        mirror.draw_mirror(new_cell(), NMOS, 1, 2, input_units, output_units)
