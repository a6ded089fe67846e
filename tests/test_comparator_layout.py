import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import netlist
from aldlay.tech import technology

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/comparator.spice"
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


def test_input_twins_have_one_length(built):
    lengths = built[4]
    assert set(lengths) == {"anode", "cathode"}
    assert lengths["anode"] == lengths["cathode"] > 0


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
