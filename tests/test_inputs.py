import math
import re

import pytest

from aldlay import draw, mirror, mos, pair, ring, switch
from aldlay.tech import nm

NMOS = "sg13_hv_nmos"
LARGEST = nm(mos.LARGEST_UM)

LAYOUTS = []


def new_cell(name="probe"):
    LAYOUTS.append(draw.new_layout())
    return LAYOUTS[-1].create_cell(name)


# a small legal call of each drawing function, and its number parameters as its messages name them
CALLS = {
    "draw_mos": (mos.draw_mos, dict(model=NMOS, width=1, length=0.45, fingers=1),
                 {"width": "width", "length": "length", "bus_width": "bus width"}),
    "draw_switch": (switch.draw_switch, dict(model=NMOS, width=1, length=0.45, finger_width=0.5, rows=1, peak_current=0.1),
                    {"width": "width", "length": "length", "finger_width": "finger width", "peak_current": "peak current"}),
    "draw_pair": (pair.draw_pair, dict(model=NMOS, unit_width=1, unit_length=0.45, units=4),
                  {"unit_width": "unit width", "unit_length": "unit length"}),
    "draw_mirror": (mirror.draw_mirror, dict(model=NMOS, unit_width=1, unit_length=0.45, input_units=2, output_units=2),
                    {"unit_width": "unit width", "unit_length": "unit length"}),
    "draw_ring": (ring.draw_ring, dict(kind="p", around=(0, 0, 5, 5)),
                  {"space": "space", "width": "ring width", "pitch": "contact pitch"}),
}
WHOLE = {
    "draw_mos": {"fingers": "fingers"},
    "draw_switch": {"rows": "rows"},
    "draw_pair": {"units": "units a side"},
    "draw_mirror": {"input_units": "input units", "output_units": "output units"},
}
NOT_NUMBERS = {"string": "2", "nan": math.nan, "infinity": math.inf, "minus infinity": -math.inf, "none": None, "bool": True}


def call(function, **changes):
    drawer, defaults, _ = CALLS[function]
    return drawer(new_cell(), **{**defaults, **changes})


@pytest.mark.parametrize("function", CALLS)
def test_defaults_draw(function):
    call(function)


@pytest.mark.parametrize("kind, value", NOT_NUMBERS.items(), ids=NOT_NUMBERS.keys())
@pytest.mark.parametrize("function, parameter", [(name, parameter) for name, entry in CALLS.items() for parameter in entry[2]])
def test_number_parameters(function, parameter, kind, value):
    spoken = CALLS[function][2][parameter]
    unit = "mA" if parameter == "peak_current" else "um"
    if value is None and parameter == "space":
        call(function, space=None)  # the default space
        return
    with pytest.raises(ValueError, match=rf"^{spoken} {re.escape(repr(value))} must be a finite number in {unit}$"):
        call(function, **{parameter: value})


@pytest.mark.parametrize("value", ["4", 4.0, math.nan, None, 0, -1, True])
@pytest.mark.parametrize("function, parameter", [(name, parameter) for name, entry in WHOLE.items() for parameter in entry])
def test_whole_parameters(function, parameter, value):
    spoken = WHOLE[function][parameter]
    with pytest.raises(ValueError, match=rf"^{spoken} {re.escape(repr(value))} must be a whole number of at least 1$"):
        call(function, **{parameter: value})


@pytest.mark.parametrize("model", [42, ["sg13_hv_nmos"], None, "nokit_nmos"])
@pytest.mark.parametrize("function", WHOLE)
def test_model_of_any_type(function, model):
    with pytest.raises(ValueError, match=r"^device type .* is unknown; aldlay draws sg13_hv_nmos, sg13_hv_pmos$"):
        call(function, model=model)


@pytest.mark.parametrize("kind", [42, ["p"], None, "n"])
def test_ring_kind_of_any_type(kind):
    with pytest.raises(ValueError, match=r"^ring kind .* is unknown; aldlay draws p, nwell$"):
        call("draw_ring", kind=kind)


@pytest.mark.parametrize("function, pattern, message", [
    ("draw_pair", 42, r"^pattern 42 must be a string such as 'ABBA/BAAB' or a pair of rows$"),
    ("draw_pair", ("ABBA", 7), r"^pattern \('ABBA', 7\) must be a string such as 'ABBA/BAAB' or a pair of rows$"),
    ("draw_mirror", 42, r"^pattern 42 must be one row over I and O$"),
])
def test_pattern_of_another_type(function, pattern, message):
    with pytest.raises(ValueError, match=message):
        call(function, pattern=pattern)


@pytest.mark.parametrize("edge", ["x", math.nan, math.inf, None])
def test_ring_box_edges(edge):
    with pytest.raises(ValueError, match=rf"^enclosed box edge {re.escape(repr(edge))} must be a finite number in um$"):
        call("draw_ring", around=(0, 0, edge, 5))


def test_ring_spread():
    drawn = call("draw_ring")
    for spread in ("5", math.nan, 0, -1):
        with pytest.raises(ValueError, match=r"^spread .* (must be a finite number in um|um must be above 0)$"):
            ring.join(drawn, (1000, 1000, 2000, 2000), spread=spread)


# Sizes that the callers gave, named in the message


def test_width_is_named_by_the_caller():
    with pytest.raises(ValueError, match=r"^width -10 um is under the minimum 1.2 um for 4 fingers \(0.3 um a finger\)$"):
        call("draw_mos", width=-10, fingers=4)
    with pytest.raises(ValueError, match=r"^width 0 um is under the minimum 1 um, one 0.5 um finger in each of 2 rows$"):
        call("draw_switch", width=0, rows=2)


def test_kit_range_of_the_mos():
    """A finger holds at most 10 um, the kit's model range, as in the switch and the matched units."""
    call("draw_mos", width=40, fingers=4, length=1)
    with pytest.raises(ValueError, match=r"^width 40.02 um is over the maximum 40 um for 4 fingers "
                                         r"\(10 um a finger, the kit's model range\)$"):
        call("draw_mos", width=40.02, fingers=4, length=1)
    with pytest.raises(ValueError, match=r"^width 60 um is over the maximum 40 um"):
        call("draw_mos", width=60, fingers=4, length=1)
    call("draw_mos", length=10)
    with pytest.raises(ValueError, match=r"^length 10.005 um is over the 10 um of the kit's model range$"):
        call("draw_mos", length=10.005)
    with pytest.raises(ValueError, match=r"^length 1e\+09 um is over the 10 um of the kit's model range$"):
        call("draw_mos", length=1e9)


# The largest drawing: LARGEST_UM across, just inside and just past


def test_within_reach():
    mos.within_reach("rows", 3, LARGEST)
    with pytest.raises(ValueError, match=r"^rows 3 gives a drawing 1000.001 um across, over the largest 1000 um that aldlay draws$"):
        mos.within_reach("rows", 3, LARGEST + 1)


def most_units(extent):
    """The largest count whose extent(count) in nm stays within LARGEST"""
    count = 1
    while extent(count + 1) <= LARGEST:
        count += 1
    assert extent(count) <= LARGEST < extent(count + 1)
    return count


def test_most_fingers(tech):
    plan = lambda count: mos.FingerPlan(tech, NMOS, 300, 10000, count, "both").activ[2]
    fingers = most_units(plan)
    call("draw_mos", width=0.3 * fingers, length=10, fingers=fingers, labels=False)
    with pytest.raises(ValueError, match=rf"^fingers {fingers + 1} gives a drawing .* um across, over the largest 1000 um"):
        call("draw_mos", width=0.3 * (fingers + 1), length=10, fingers=fingers + 1)
    with pytest.raises(ValueError, match=r"^fingers 100000 gives a drawing"):
        call("draw_mos", width=30000, fingers=100000)


def test_widest_bus():
    call("draw_mos", width=0.3, bus_width=499.85, labels=False)
    with pytest.raises(ValueError, match=r"^bus width 499.855 um gives a drawing 1000.01 um across"):
        call("draw_mos", width=0.3, bus_width=499.855)


def test_widest_switch(tech):
    plan = lambda count: mos.FingerPlan(tech, NMOS, 300, 10000, count, "both").activ[2]
    fingers = most_units(plan)
    call("draw_switch", width=0.3 * fingers, length=10, finger_width=0.3, peak_current=0.01, labels=False)
    with pytest.raises(ValueError, match=rf"^width {0.3 * (fingers + 1):g} um in 1 rows gives a drawing"):
        call("draw_switch", width=0.3 * (fingers + 1), length=10, finger_width=0.3)
    with pytest.raises(ValueError, match=r"^width 1e\+09 um in 1 rows gives a drawing"):
        call("draw_switch", width=1e9, finger_width=10)


def test_most_rows():
    pitch = call("draw_switch").pitch
    rows = LARGEST // pitch
    call("draw_switch", width=0.5 * rows, rows=rows, peak_current=0.01, labels=False)
    with pytest.raises(ValueError, match=rf"^rows {rows + 1} gives a drawing"):
        call("draw_switch", width=0.5 * (rows + 1), rows=rows + 1, peak_current=0.01)


def test_most_pair_units(tech):
    units = most_units(lambda count: mos.FingerPlan(tech, NMOS, 300, 10000, count + 2, "top").activ[2])
    call("draw_pair", unit_width=0.3, unit_length=10, units=units, pattern=("A" * units, "B" * units), labels=False)
    with pytest.raises(ValueError, match=rf"^units a side {units + 1} gives a drawing"):
        call("draw_pair", unit_width=0.3, unit_length=10, units=units + 1, pattern=("A" * (units + 1), "B" * (units + 1)))
    with pytest.raises(ValueError, match=r"^units a side 1000000 gives a drawing"):
        call("draw_pair", units=10 ** 6)


def test_most_mirror_units(tech):
    total = most_units(lambda count: mos.FingerPlan(tech, NMOS, 300, 10000, count + 2, "top").activ[2])
    inputs = total // 2
    row = "I" * inputs + "O" * (total - inputs)
    call("draw_mirror", unit_width=0.3, unit_length=10, input_units=inputs, output_units=total - inputs,
         pattern=row, common_centroid=False, labels=False)
    with pytest.raises(ValueError, match=rf"^input and output units {total + 1} gives a drawing"):
        call("draw_mirror", unit_width=0.3, unit_length=10, input_units=inputs, output_units=total + 1 - inputs,
             pattern=row + "O", common_centroid=False)


def test_largest_ring():
    least = 430 + 500  # the P+ clearance around a box, and the ring width
    side = (LARGEST - 2 * least) / 1000
    call("draw_ring", around=(0, 0, side, 1))
    with pytest.raises(ValueError, match=r"^enclosed box \(0, 0, 998.145, 1\) gives a drawing 1000.005 um across"):
        call("draw_ring", around=(0, 0, side + 0.005, 1))
    with pytest.raises(ValueError, match=r"^enclosed box \(0, 0, 1000000000.0, 1\) gives a drawing"):
        call("draw_ring", around=(0, 0, 1e9, 1))
    call("draw_ring", around=(0, 0, 1, 1), space=(LARGEST - 1000 - 1000) / 2000)
    with pytest.raises(ValueError, match=r"^space 499.005 um gives a drawing 1000.01 um across"):
        call("draw_ring", around=(0, 0, 1, 1), space=(LARGEST - 1000 - 1000) / 2000 + 0.005)
