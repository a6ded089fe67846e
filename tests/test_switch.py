from pathlib import Path

import klayout.db as db
import pytest

from aldlay import draw, switch

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


LAYOUTS = []


def new_cell(name="probe"):
    LAYOUTS.append(draw.new_layout())
    return LAYOUTS[-1].create_cell(name)


def small(*parameters, peak_current=0.1):
    """A small array with a peak current that its few straps and cuts carry."""
    return switch.draw_switch(new_cell(), *parameters, peak_current=peak_current)


def shapes(cell, tech, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), tech, name, purpose))).merged()


def labels(cell, tech, metal):
    return {text.string for text in db.Texts(cell.shapes(draw.layer_index(cell.layout(), tech, metal, "text"))).each()}


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_small_array(tech, model):
    cell = new_cell()
    array = switch.draw_switch(cell, model, 40, 0.45, 5, 2, peak_current=1)
    assert (array.rows, array.fingers) == (2, 4)
    assert sum(1 for _ in cell.each_inst()) == 2
    channels = shapes(cell, tech, "Activ") & shapes(cell, tech, "GatPoly")
    assert channels.area() == 40000 * 450
    assert channels.count() == 8
    assert labels(cell, tech, "Metal3") == {"D", "S"}
    assert labels(cell, tech, "Metal2") == {"G"} and labels(cell, tech, "Metal1") == {"B"}

    # drain and source combs stay apart, each one piece
    comb = shapes(cell, tech, "Metal3")
    assert comb.count() == 2
    for name in ("D", "S"):
        box = db.Region(db.Box(*array.terminals[name][1]))
        assert len(array.straps[name]) == (2 if name == "D" else 3)
        assert (comb.interacting(box) & db.Region([db.Box(*strap) for strap in array.straps[name]])).area() > 0
    assert (db.Region(db.Box(*array.terminals["D"][1])) & db.Region(db.Box(*array.terminals["S"][1]))).is_empty()


def test_rows_do_not_overlap(tech):
    cell = new_cell()
    array = switch.draw_switch(cell, NMOS, 20, 0.45, 5, 2, peak_current=1)
    row = cell.layout().cell(f"{cell.name}_row")
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "ThickGateOx"):
        height = shapes(row, tech, name).bbox().height()
        assert array.pitch >= height
    wells = small(PMOS, 20, 0.45, 5, 2)
    assert wells.pitch >= wells.row.strip[1] - wells.row.strip[0]


def test_gate_bus_reaches_every_row(tech):
    cell = new_cell()
    array = switch.draw_switch(cell, NMOS, 30, 0.45, 5, 3, peak_current=1)
    bus = db.Region(db.Box(*array.terminals["G"][1]))
    vias = shapes(cell, tech, "Via1") & bus
    bars = shapes(cell, tech, "Metal1").interacting(vias)
    assert bars.count() == 2 * 3
    assert (bars & shapes(cell, tech, "Cont")).count() >= 2 * 3 * 2


def test_sizes_follow_the_netlist():
    layout, cell, array = switch.from_netlist(Path(__file__).parent / "cases/switch_probe.spice", "switch_probe", "XM1", rows=2, peak_current=1)
    assert cell.name == "switch_probe"
    assert (array.model, array.width, array.length, array.finger_width, array.fingers) == (PMOS, 40, 1, 5, 4)


# Each limit: just inside builds, just past raises with the parameter and the limit in the message.
LIMITS = {
    "widest finger": ((NMOS, 10, 0.45, 10, 1), (NMOS, 10.005, 0.45, 10.005, 1),
                      r"finger width 10.005 um is over the 10 um of the kit's model range"),
    "narrowest finger": ((NMOS, 0.6, 0.45, 0.3, 1), (NMOS, 0.59, 0.45, 0.295, 1),
                         r"finger width 0.295 um is under the minimum 0.3 um"),
    "longest": ((PMOS, 1, 10, 0.5, 1), (PMOS, 1, 10.005, 0.5, 1), r"length 10.005 um is over the 10 um of the kit's model range"),
    "shortest nmos": ((NMOS, 1, 0.45, 0.5, 1), (NMOS, 1, 0.445, 0.5, 1), r"length 0.445 um is under the minimum 0.45 um"),
    "shortest pmos": ((PMOS, 1, 0.40, 0.5, 1), (PMOS, 1, 0.395, 0.5, 1), r"length 0.395 um is under the minimum 0.4 um"),
    "whole fingers": ((NMOS, 20, 0.45, 5, 2), (NMOS, 25, 0.45, 5, 2),
                      r"width 25 um is not a whole number of 5 um fingers in each of 2 rows"),
    "finger grid": ((NMOS, 1, 0.45, 0.5, 1), (NMOS, 1, 0.45, 0.502, 1), r"finger width 0.502 um is off the 5 nm grid"),
    "width grid": ((NMOS, 1, 0.45, 0.5, 1), (NMOS, 1.002, 0.45, 0.5, 1), r"width 1.002 um is off the 5 nm grid"),
    "length grid": ((NMOS, 1, 0.455, 0.5, 1), (NMOS, 1, 0.452, 0.5, 1), r"length 0.452 um is off the 5 nm grid"),
    "rows": ((NMOS, 1, 0.45, 0.5, 1), (NMOS, 1, 0.45, 0.5, 0), r"rows 0 must be a whole number of at least 1"),
}


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_limit(inside, past, message):
    small(*inside)
    with pytest.raises(ValueError, match=message):
        small(*past)


def test_rows_must_be_whole():
    for rows in (-1, 1.5, True, "2"):
        with pytest.raises(ValueError, match=r"rows .* must be a whole number of at least 1"):
            small(NMOS, 1, 0.45, 0.5, rows)


def test_device_type():
    for model in ("sg13_lv_pmos", "nokit_nmos", ""):
        with pytest.raises(ValueError, match=r"device type .* is unknown"):
            small(model, 1, 0.45, 0.5, 1)


def test_peak_current_on_the_straps():
    array = switch.draw_switch(new_cell(), NMOS, 20, 0.45, 5, 2, peak_current=0.1)
    carried = len(array.straps["D"]) * array.strap_width / 1000 * switch.LINE_MA_PER_UM["Metal3"]
    assert carried < 2
    switch.draw_switch(new_cell(), NMOS, 20, 0.45, 5, 2, peak_current=carried)
    with pytest.raises(ValueError, match=rf"peak current {carried + 0.01:g} mA is over the {carried:g} mA that the 1 Metal3 straps of D carry"):
        switch.draw_switch(new_cell(), NMOS, 20, 0.45, 5, 2, peak_current=carried + 0.01)


def test_peak_current_on_the_contacts():
    # long gates give wide straps, so the single contact of a short finger limits
    array = switch.draw_switch(new_cell(), NMOS, 0.6, 10, 0.3, 1, peak_current=0.3)
    assert array.cuts["D"]["Cont"] == 1
    with pytest.raises(ValueError, match=r"peak current 0.305 mA is over the 0.3 mA that the 1 Cont cuts of D carry"):
        switch.draw_switch(new_cell(), NMOS, 0.6, 10, 0.3, 1, peak_current=0.305)


def test_peak_current_must_be_positive():
    for peak in (0, -1):
        with pytest.raises(ValueError, match=r"peak current .* mA must be above 0"):
            switch.draw_switch(new_cell(), NMOS, 1, 0.45, 0.5, 1, peak_current=peak)


def test_bar_is_sized_for_the_peak_current():
    array = small(NMOS, 80, 2, 5, 2, peak_current=9)
    assert array.bar_height == 4500
    assert array.terminals["D"][1][3] - array.terminals["D"][1][1] == 4500


def test_peak_capacity_of_the_test_cells():
    """Ten 2.14 um drain straps at 2 mA/um carry 42.8 mA, far less than the 580 drain contacts (174 mA)."""
    capacity = switch.peak_capacity(NMOS, 400, 2, 10, 2)
    assert capacity == pytest.approx(10 * 2.14 * 2)
    switch.draw_switch(new_cell(), NMOS, 400, 2, 10, 2, peak_current=capacity)
    with pytest.raises(ValueError, match=r"peak current 42.81 mA is over the 42.8 mA that the 10 Metal3 straps of D carry"):
        switch.draw_switch(new_cell(), NMOS, 400, 2, 10, 2, peak_current=capacity + 0.01)
    assert switch.peak_capacity(NMOS, 400, 2, 10, 4) == pytest.approx(capacity / 2)
