import math
from pathlib import Path

import klayout.db as db
import pytest

from aldlay import netlist, stack
from test_mos import labels, shapes

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
CHAINS = Path(__file__).parent / "cases/stack_chains.spice"


def test_seven_pmos_units(cell, tech):
    device = stack.draw_stack(cell, PMOS, 0.3, 10, 7)
    activ, poly = shapes(cell, tech, "Activ"), shapes(cell, tech, "GatPoly")
    [row] = [polygon for polygon in activ.each() if polygon.bbox().top == 300]
    channels = activ & poly
    assert channels.count() == 7 and {channel.area() for channel in channels.each()} == {10000 * 300}
    assert (channels - db.Region(row)).is_empty()

    # only the two end columns of the row are contacted
    cuts = shapes(cell, tech, "Cont") & db.Region(row)
    columns = sorted({(box.left, box.right) for box in (cut.bbox() for cut in cuts.each())})
    assert len(columns) == 2
    assert columns[0][1] < device.gates[0][0] and columns[1][0] > device.gates[-1][2]

    # D reaches the first end, S the far end
    assert labels(cell, tech, "Metal1") == {"G", "B"} and labels(cell, tech, "Metal2") == {"D", "S"}
    metal = shapes(cell, tech, "Metal2")
    ends = {name: db.Region(db.Box(left, 0, right, 300)) for name, (left, right) in zip("DS", columns)}
    for name, other in (("D", "S"), ("S", "D")):
        [net] = [polygon for polygon in metal.each() if db.Box(*device.terminals[name][1]).inside(polygon.bbox())]
        assert not ends[name].interacting(db.Region(net)).is_empty()
        assert ends[other].interacting(db.Region(net)).is_empty()

    assert (activ - shapes(cell, tech, "NWell")).is_empty()
    assert (activ - shapes(cell, tech, "ThickGateOx")).is_empty()


def test_nmos_has_no_well(cell, tech):
    device = stack.draw_stack(cell, NMOS, 1, 0.45, 3, straps="both")
    assert shapes(cell, tech, "NWell").is_empty()
    tie = db.Region(db.Box(*device.terminals["B"][1])) & shapes(cell, tech, "Activ")
    assert not tie.is_empty() and (tie - shapes(cell, tech, "pSD")).is_empty()


# Each limit: just inside builds, just past raises with the parameter and the limit in the message.
LIMITS = {
    "unit width": ((PMOS, 0.3, 10, 2), (PMOS, 0.295, 10, 2), r"unit width 0.295 um is under the minimum 0.3 um"),
    "widest unit": ((NMOS, 10, 0.45, 2), (NMOS, 10.005, 0.45, 2), r"unit width 10.005 um is over the maximum 10 um \(the kit's model range\)"),
    "nmos length": ((NMOS, 1, 0.45, 2), (NMOS, 1, 0.445, 2), r"unit length 0.445 um is under the minimum 0.45 um for sg13_hv_nmos"),
    "pmos length": ((PMOS, 1, 0.4, 2), (PMOS, 1, 0.395, 2), r"unit length 0.395 um is under the minimum 0.4 um for sg13_hv_pmos"),
    "longest": ((PMOS, 1, 10, 2), (PMOS, 1, 10.005, 2), r"unit length 10.005 um is over the 10 um of the kit's model range"),
    "width grid": ((NMOS, 1.005, 0.45, 2), (NMOS, 1.002, 0.45, 2), r"unit width 1.002 um is off the 5 nm grid"),
    "length grid": ((PMOS, 1, 0.455, 2), (PMOS, 1, 0.452, 2), r"unit length 0.452 um is off the 5 nm grid"),
    "units": ((NMOS, 1, 0.45, 2), (NMOS, 1, 0.45, 1), r"units 1 must be a whole number of at least 2"),
    "largest": ((PMOS, 0.3, 10, 97), (PMOS, 0.3, 10, 98), r"units 98 gives a drawing 1004.93 um across, over the largest 1000 um"),
}


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_limit(cell, inside, past, message):
    stack.draw_stack(cell, *inside, labels=False)
    with pytest.raises(ValueError, match=message):
        stack.draw_stack(cell, *past)


def test_model_and_straps(cell):
    with pytest.raises(ValueError, match=r"device type 'nokit_pmos' is unknown; aldlay draws sg13_hv_nmos, sg13_hv_pmos"):
        stack.draw_stack(cell, "nokit_pmos", 0.3, 10, 7)
    with pytest.raises(ValueError, match=r"strap ends 'left' must be one of top, bottom, both"):
        stack.draw_stack(cell, PMOS, 0.3, 10, 7, straps="left")


@pytest.mark.parametrize("value", ["0.3", True, math.nan, math.inf])
def test_sizes_must_be_numbers(cell, value):
    with pytest.raises(ValueError, match=r"unit width .* must be a finite number in um"):
        stack.draw_stack(cell, PMOS, value, 10, 7)
    with pytest.raises(ValueError, match=r"unit length .* must be a finite number in um"):
        stack.draw_stack(cell, PMOS, 0.3, value, 7)
    with pytest.raises(ValueError, match=r"units .* must be a whole number of at least 2"):
        stack.draw_stack(cell, PMOS, 0.3, 10, value)


def test_chain_from_netlist():
    layout, cell, device = stack.from_netlist(CHAINS, "chain", ["MM1", "MM2", "MM3"])
    assert cell.name == "chain"
    assert (device.model, device.unit_width, device.unit_length, device.units) == (PMOS, 0.3, 10, 3)


@pytest.mark.parametrize("cell_name, instances, message", [
    ("broken", ["MM1", "MM2", "MM3"], r"MM1 source n1 is not MM2 drain n2"),
    ("chain", ["MM3", "MM2", "MM1"], r"MM3 source S is not MM2 drain n1, .* list the instances in reverse"),
    ("two_gates", ["MM1", "MM2"], r"has gate nets G1, G2 and needs one"),
    ("unlike", ["MM1", "MM2"], r"MM2 has L 0.5 um and MM1 0.45 um, but the units of a stack must be equal"),
    ("two_fingers", ["MM1", "MM2"], r"MM2 has ng=2 and m=1, but every unit of a stack is one gate"),
    ("tapped", ["MM1", "MM2"], r"inner node n1 .* is used by more than MM1 source and MM2 drain"),
    ("chain", ["MM1", "MM2", "MM9"], r"subcircuit chain in .* has no device MM9"),
    ("chain", ["MM1"], r"a stack needs at least two instances"),
])
def test_netlist_refuses(cell_name, instances, message):
    with pytest.raises(netlist.NetlistError, match=message):
        stack.from_netlist(CHAINS, cell_name, instances)
