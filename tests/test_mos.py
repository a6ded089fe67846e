import klayout.db as db
import pytest

from aldlay import draw, mos

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


def shapes(cell, tech, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), tech, name, purpose))).merged()


def labels(cell, tech, metal):
    return {text.string for text in db.Texts(cell.shapes(draw.layer_index(cell.layout(), tech, metal, "text"))).each()}


def test_four_finger_nmos(cell, tech):
    device = mos.draw_mos(cell, NMOS, 10, 0.45, 4, "both")
    assert len(device.gates) == 4
    assert {(right - left, top - bottom) for left, bottom, right, top in device.gates} == {(450, 2500)}
    channels = shapes(cell, tech, "Activ") & shapes(cell, tech, "GatPoly")
    assert channels.area() == 4 * 450 * 2500
    assert labels(cell, tech, "Metal1") == {"G", "B"} and labels(cell, tech, "Metal2") == {"D", "S"}
    assert shapes(cell, tech, "NWell").is_empty()
    assert (shapes(cell, tech, "Activ") - shapes(cell, tech, "ThickGateOx")).is_empty()


def test_pmos_sits_in_its_well_with_an_n_tie(cell, tech):
    device = mos.draw_mos(cell, PMOS, 20, 1, 8, "top")
    well, implant = shapes(cell, tech, "NWell"), shapes(cell, tech, "pSD")
    activ = shapes(cell, tech, "Activ")
    assert (activ - well).is_empty()
    tie = db.Region(db.Box(*device.terminals["B"][1])) & activ
    assert not tie.is_empty() and (tie & implant).is_empty()


def test_nmos_tie_is_p_plus(cell, tech):
    device = mos.draw_mos(cell, NMOS, 1, 0.45, 1, "top")
    tie = db.Region(db.Box(*device.terminals["B"][1])) & shapes(cell, tech, "Activ")
    assert not tie.is_empty() and (tie - shapes(cell, tech, "pSD")).is_empty()


@pytest.mark.parametrize("straps, bars", [("top", 1), ("bottom", 1), ("both", 2)])
def test_strap_ends(cell, tech, straps, bars):
    device = mos.draw_mos(cell, NMOS, 5, 0.45, 2, straps, labels=False)
    finger = 2500
    poly = shapes(cell, tech, "GatPoly")
    above = poly & db.Region(db.Box(-10000, finger + 1, 10000, 10000))
    below = poly & db.Region(db.Box(-10000, -10000, 10000, -1))
    assert above.bbox().height() > 300 if straps in ("top", "both") else above.bbox().height() <= tech.nm("Gat_c")
    assert below.bbox().height() > 300 if straps in ("bottom", "both") else below.bbox().height() <= tech.nm("Gat_c")
    assert labels(cell, tech, "Metal1") == set()
    bar_metal = shapes(cell, tech, "Metal1") & db.Region(db.Box(-10000, finger + 1, 10000, 10000))
    bar_metal |= shapes(cell, tech, "Metal1") & db.Region(db.Box(-10000, device.terminals["B"][1][3] + 1, 10000, -1))
    assert bar_metal.count() == bars


# Each limit: just inside builds, just past raises with the parameter and the limit in the message.
LIMITS = {
    "finger width": ((NMOS, 0.30, 0.45, 1), (NMOS, 0.295, 0.45, 1), r"width 0.295 um is under the minimum 0.3 um for 1 finger \(0.3 um a finger\)"),
    "pmos finger width": ((PMOS, 0.60, 0.40, 2), (PMOS, 0.59, 0.40, 2), r"width 0.59 um is under the minimum 0.6 um for 2 fingers"),
    "widest finger": ((NMOS, 20, 0.45, 2), (NMOS, 20.01, 0.45, 2), r"width 20.01 um is over the maximum 20 um for 2 fingers"),
    "longest": ((PMOS, 1, 10, 1), (PMOS, 1, 10.005, 1), r"length 10.005 um is over the 10 um of the kit's model range"),
    "nmos length": ((NMOS, 1, 0.45, 1), (NMOS, 1, 0.445, 1), r"length 0.445 um is under the minimum 0.45 um for sg13_hv_nmos"),
    "pmos length": ((PMOS, 1, 0.40, 1), (PMOS, 1, 0.395, 1), r"length 0.395 um is under the minimum 0.4 um for sg13_hv_pmos"),
    "length grid": ((NMOS, 1, 0.455, 1), (NMOS, 1, 0.452, 1), r"length 0.452 um is off the 5 nm grid"),
    "width grid": ((NMOS, 1.005, 0.45, 1), (NMOS, 1.002, 0.45, 1), r"width 1.002 um is off the 5 nm grid"),
    "finger grid": ((NMOS, 1.01, 0.45, 2), (NMOS, 1.005, 0.45, 2), r"width 1.005 um in 2 fingers gives a finger width off the 5 nm grid"),
    "fingers": ((NMOS, 1, 0.45, 1), (NMOS, 1, 0.45, 0), r"fingers 0 must be a whole number of at least 1"),
}


@pytest.mark.parametrize("inside, past, message", LIMITS.values(), ids=LIMITS.keys())
def test_limit(cell, inside, past, message):
    mos.draw_mos(cell, *inside)
    with pytest.raises(ValueError, match=message):
        mos.draw_mos(cell, *past)


def test_tie_distance_is_looser_than_the_model_range(tech):
    """LU.a and LU.b would allow fingers of about 19.4 um, so the kit's 10 um model range binds."""
    for model, straps in ((NMOS, "both"), (PMOS, "top"), (NMOS, "bottom")):
        assert mos.maximum_finger_width(tech, model, straps) > mos.kit_range(tech, model)[0][1] == 10000


def test_fingers_must_be_whole(cell):
    for fingers in (-2, 1.5, True, "4"):
        with pytest.raises(ValueError, match=r"fingers .* must be a whole number of at least 1"):
            mos.draw_mos(cell, NMOS, 1, 0.45, fingers)


def test_device_type_and_straps(cell):
    for model in ("sg13_lv_nmos", "nokit_nmos", "nmos", ""):
        with pytest.raises(ValueError, match=r"device type .* is unknown; aldlay draws sg13_hv_nmos, sg13_hv_pmos"):
            mos.draw_mos(cell, model, 1, 0.45, 1)
    with pytest.raises(ValueError, match=r"strap ends 'left' must be one of top, bottom, both"):
        mos.draw_mos(cell, NMOS, 1, 0.45, 1, "left")


def test_bus_width(cell, tech):
    mos.draw_mos(cell, NMOS, 1, 0.45, 1, bus_width=0.2)
    with pytest.raises(ValueError, match=r"bus width 0.195 um is under the Metal2 minimum 0.2 um"):
        mos.draw_mos(cell, NMOS, 1, 0.45, 1, bus_width=0.195)


def test_sizes_follow_the_netlist():
    from pathlib import Path
    layout, cell, device = mos.from_netlist(Path(__file__).parent / "cases/two_devices.spice", "pair_probe", "XM2", straps="top")
    assert cell.name == "pair_probe"
    assert (device.model, device.width, device.length, device.fingers) == (NMOS, 4.5, 0.45, 3)
    assert len(device.gates) == 3 and device.gates[0][3] == 1500
