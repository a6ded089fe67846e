import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import netlist
from aldlay.route import ENDCAP, LINE
from aldlay.tech import technology

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/comparator.spice"
GDS = ROOT / "build/gds/comparator.gds"
TECH = technology()

spec = importlib.util.spec_from_file_location("comparator_layout", ROOT / "layout/comparator.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


@pytest.fixture(scope="module")
def built():
    layout, placed, routed, lengths = script.build(NETLIST)
    return layout, layout.top_cell(), placed, routed, lengths


def pin_boxes(layout, top, metal):
    index = layout.find_layer(*TECH.layer(metal, "text"))
    labels = {label.string: label for label in db.Texts(top.begin_shapes_rec(index)).each()}
    pins = db.Region(top.begin_shapes_rec(layout.find_layer(*TECH.layer(metal, "pin"))))
    return {name: next(box.bbox() for box in pins.each() if box.bbox().contains(label.position()))
            for name, label in labels.items()}


def distance(one, other):
    """Gap between two boxes (left, bottom, right, top) in nm, 0 when they touch or overlap."""
    dx = max(other[0] - one[2], one[0] - other[2], 0)
    dy = max(other[1] - one[3], one[1] - other[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class TwinError(ValueError):
    pass


def shapes(layout, top, name):
    index = layout.find_layer(*TECH.layer(name))
    if index is None:
        raise TwinError(f"the layout has no {name}")
    return db.Region(top.begin_shapes_rec(index))


def one(region, what):
    found = list(region.each())
    if len(found) != 1:
        raise TwinError(f"{len(found)} {what}")
    return found[0].bbox()


def twin_length(layout, top, net, line):
    """Length in nm of the twin from the pin of net to the source line box, measured along its
    centre: the Metal4 from the top edge down to its Via3, then the Metal3 from there to the one
    Via2 on the line."""
    edge = top.bbox().top
    landing = one(shapes(layout, top, "Via2").interacting(db.Region(db.Box(*line))), f"Via2 cuts on the {net} source line")
    jog = shapes(layout, top, "Metal3").merged().interacting(db.Region(landing))
    riser = one(shapes(layout, top, "Via3").inside(jog), f"Via3 cuts on the {net} twin's Metal3")
    x, y = riser.center().x, riser.center().y
    wire = db.Region(db.Box(x - LINE // 2, riser.bottom, x + LINE // 2, edge))
    if not (wire - shapes(layout, top, "Metal4")).is_empty():
        raise TwinError(f"no straight Metal4 from the {net} twin's Via3 to the top edge")
    pin = pin_boxes(layout, top, "Metal4").get(net)
    if pin is None or pin.top != edge or not wire.interacting(db.Region(pin)).count():
        raise TwinError(f"the {net} twin does not reach its pin")
    return (edge - y) + abs(landing.center().x - x) + abs(landing.center().y - y)


def twin_lengths(layout, top, placed):
    pair = placed["pair"]
    return {net: twin_length(layout, top, net, pair.box(line)[1]) for net, line in (("anode", "SA"), ("cathode", "SB"))}


def check_twins(lengths):
    if lengths["anode"] != lengths["cathode"]:
        raise TwinError(f"the anode twin is {lengths['anode'] / 1000:.3f} um "
                        f"and the cathode twin {lengths['cathode'] / 1000:.3f} um")


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TwinError(f"cannot read {path}: {error}") from None
    top = layout.cell(script.CELL)
    if top is None:
        raise TwinError(f"{path} has no cell {script.CELL}")
    return layout, top


@pytest.fixture
def drawn():
    """Its own copy of the built GDS, for the cases that change it."""
    return read_gds(GDS)


def lengthen(layout, top, line, step):
    """Moves the Via2 on the source line box by step along it and stretches the Metal3 to it."""
    index = layout.find_layer(*TECH.layer("Via2"))
    area = db.Box(*line)
    cut = next(shape for shape in top.shapes(index).each() if shape.bbox().overlaps(area))
    old = cut.bbox()
    top.shapes(index).erase(cut)
    moved = old.moved(step, 0)
    top.shapes(index).insert(moved)
    top.shapes(layout.find_layer(*TECH.layer("Metal3"))).insert((old + moved).enlarged(ENDCAP, ENDCAP))


def test_input_twins_have_one_length(built):
    lengths = twin_lengths(*read_gds(GDS), built[2])
    check_twins(lengths)
    assert lengths == built[4]


@pytest.mark.parametrize("net, line, step, longer", [
    ("anode", "SA", 1000, "the anode twin is 23.875 um and the cathode twin 22.875 um"),
    ("cathode", "SB", -1000, "the anode twin is 22.875 um and the cathode twin 23.875 um"),
    ("anode", "SA", 5, "the anode twin is 22.880 um and the cathode twin 22.875 um"),
    ("cathode", "SB", -5, "the anode twin is 22.875 um and the cathode twin 22.880 um"),
])
def test_unequal_twins_fail(built, drawn, net, line, step, longer):
    layout, top = drawn
    lengthen(layout, top, built[2]["pair"].box(line)[1], step)
    lengths = twin_lengths(layout, top, built[2])
    assert lengths[net] == built[4][net] + abs(step)
    with pytest.raises(TwinError, match=longer):
        check_twins(lengths)


def test_twin_without_its_via_fails(built, drawn):
    layout, top = drawn
    index = layout.find_layer(*TECH.layer("Via2"))
    area = db.Box(*built[2]["pair"].box("SA")[1])
    top.shapes(index).erase(next(shape for shape in top.shapes(index).each() if shape.bbox().overlaps(area)))
    with pytest.raises(TwinError, match="0 Via2 cuts on the anode source line"):
        twin_lengths(layout, top, built[2])


def test_twin_with_two_vias_fails(built, drawn):
    layout, top = drawn
    index = layout.find_layer(*TECH.layer("Via2"))
    area = db.Box(*built[2]["pair"].box("SB")[1])
    cut = next(shape for shape in top.shapes(index).each() if shape.bbox().overlaps(area))
    top.shapes(index).insert(cut.bbox().moved(-1000, 0))
    with pytest.raises(TwinError, match="2 Via2 cuts on the cathode source line"):
        twin_lengths(layout, top, built[2])


def test_twin_with_a_broken_wire_fails(built, drawn):
    layout, top = drawn
    lengths = twin_lengths(layout, top, built[2])
    index = layout.find_layer(*TECH.layer("Metal4"))
    edge = top.bbox().top
    gap = db.Region(db.Box(top.bbox().left, edge - lengths["anode"] // 2, top.bbox().right,
                           edge - lengths["anode"] // 2 + 100))
    metal = db.Region(top.shapes(index)) - gap
    top.shapes(index).clear()
    top.shapes(index).insert(metal)
    with pytest.raises(TwinError, match="no straight Metal4 from the anode twin's Via3"):
        twin_lengths(layout, top, built[2])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(TwinError, match="cannot read"):
        read_gds(tmp_path / "comparator.gds")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "comparator.gds"
    garbled.write_bytes(GDS.read_bytes()[:1000])
    with pytest.raises(TwinError, match="cannot read"):
        read_gds(garbled)


def test_gds_of_another_cell_fails():
    with pytest.raises(TwinError, match="has no cell comparator"):
        read_gds(ROOT / "build/gds/ratio_nhv.gds")


def test_pins_sit_on_the_cell_edge(built):
    layout, top = built[0], built[1]
    edge = top.bbox()
    upper = pin_boxes(layout, top, "Metal4")
    assert set(upper) == {"anode", "cathode", "out"}
    assert all(box.top == edge.top for box in upper.values())
    # the P+ ring's metal is its pin, inside the ring's pSD by pSD.c1
    lower = pin_boxes(layout, top, "Metal1")
    assert set(lower) == {"VSS"} and lower["VSS"].bottom - edge.bottom == TECH.nm("pSD_c1")


def test_matched_devices_keep_away_from_the_edge_and_the_output_stage(built):
    """The pair and the sink row have the rings and a row of devices or the channel between them
    and every cell edge, at least 8 um, and the output stage keeps to the far right."""
    top, placed = built[1], built[2]
    edge = top.bbox()
    cell = (edge.left, edge.bottom, edge.right, edge.top)
    for name in ("pair", "sinks"):
        outline = placed[name].outline
        assert min(outline[0] - cell[0], outline[1] - cell[1], cell[2] - outline[2], cell[3] - outline[3]) >= 8000
    for name in ("D2P", "D2N"):
        assert distance(placed["pair"].outline, placed[name].outline) >= 50000
        assert distance(placed["sinks"].outline, placed[name].outline) >= 5000


def test_sense_and_decide_stay_short(built):
    """The two high-impedance nodes are routed in under 100 um each, which keeps their wiring
    near the devices' own capacitance."""
    routed = built[3]
    assert routed["sense"] < 100000 and routed["decide"] < 100000


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        script.build(tmp_path / "comparator.spice")


def test_netlist_with_a_net_the_channel_does_not_hold_fails(tmp_path):
    changed = tmp_path / "comparator.spice"
    changed.write_text(NETLIST.read_text().replace(" keep_n ", " keep_x "))
    with pytest.raises(ValueError, match="the channel holds trunks for VSS, .* but the netlist's nets are .*keep_x"):
        script.build(changed)


def test_netlist_without_the_comparator_fails(tmp_path):
    other = tmp_path / "comparator.spice"
    other.write_text(NETLIST.read_text().replace(".subckt comparator ", ".subckt nokit_cell "))
    with pytest.raises(netlist.NetlistError, match="has no subcircuit comparator"):
        script.build(other)


def test_odd_finger_count_of_a_split_device_fails(tmp_path):
    changed = tmp_path / "comparator.spice"
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("MMIP "))
    changed.write_text(text.replace(line, line.replace("w=16u", "w=15u").replace("ng=16", "ng=15")))
    with pytest.raises(netlist.NetlistError, match="MMIP has 15 fingers, which do not split in two halves"):
        script.build(changed)
