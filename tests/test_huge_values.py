import re

import klayout.db as db
import pytest

from aldlay import cgpair, mos, ratio, ring, stack
from aldlay.tech import DBU
from test_inputs import CALLS, NMOS, WHOLE, call, new_cell

HUGE = [1e308, 1e20, -1e308]
FAR = r"lies far outside the largest 1000 um that aldlay draws$"

# counts of the other row drawings, with a small legal call of each
OTHER_COUNTS = {
    "draw_common_gate": (cgpair.draw_common_gate, dict(model=NMOS, unit_width=1, unit_length=0.45, units=2),
                         {"units": "units a side"}),
    "draw_ratio": (ratio.draw_ratio, dict(model=NMOS, unit_width=1, unit_length=0.45, a_units=2, b_units=2),
                   {"a_units": "A units", "b_units": "B units"}),
    "draw_stack": (stack.draw_stack, dict(model=NMOS, unit_width=1, unit_length=0.45, units=2), {"units": "units"}),
}


def shown(value):
    return re.escape(f"{value:g}")


# sizes in um and the peak current
@pytest.mark.parametrize("value", HUGE, ids=str)
@pytest.mark.parametrize("function, parameter", [(name, parameter) for name, entry in CALLS.items() for parameter in entry[2]])
def test_huge_number_is_named(function, parameter, value):
    spoken = CALLS[function][2][parameter]
    if parameter == "peak_current":
        expected = rf"^peak current {shown(value)} mA (is over the .* mA that the .* carry|must be above 0)$"
    else:
        expected = rf"^{spoken} {shown(value)} um {FAR}"
    with pytest.raises(ValueError, match=expected):
        call(function, **{parameter: value})


@pytest.mark.parametrize("value", HUGE + [-1e20], ids=str)
@pytest.mark.parametrize("edge", range(4))
def test_huge_box_edge_is_named_around(edge, value):
    around = [0, 0, 5, 5]
    around[edge] = value
    with pytest.raises(ValueError, match=rf"^around \(.*{shown(value)}.*\) {FAR}"):
        call("draw_ring", around=tuple(around))


def test_huge_box_as_a_dbox():
    with pytest.raises(ValueError, match=rf"^around .* {FAR}"):
        call("draw_ring", around=db.DBox(0, 0, 1e20, 5))


@pytest.mark.parametrize("value", HUGE, ids=str)
@pytest.mark.parametrize("option, spoken", [("space", "space"), ("width", "ring width"), ("pitch", "contact pitch")])
def test_body_ring_options(option, spoken, value):
    cell = new_cell("guarded")
    device = mos.draw_mos(cell, NMOS, 1, 0.45, labels=False)
    with pytest.raises(ValueError, match=rf"^{spoken} {shown(value)} um {FAR}"):
        ring.body_ring(cell, device, **{option: value})


def test_huge_spread():
    drawn = call("draw_ring")
    with pytest.raises(ValueError, match=rf"^spread 1e\+308 um {FAR}"):
        ring.join(drawn, (1000, 1000, 2000, 2000), spread=1e308)


@pytest.mark.parametrize("value", HUGE, ids=str)
@pytest.mark.parametrize("function, parameter", [(name, parameter) for name in OTHER_COUNTS for parameter in ("unit_width", "unit_length")])
def test_huge_unit_of_the_other_rows(function, parameter, value):
    drawer, defaults, _ = OTHER_COUNTS[function]
    spoken = parameter.replace("_", " ")
    with pytest.raises(ValueError, match=rf"^{spoken} {shown(value)} um {FAR}"):
        drawer(new_cell(), **{**defaults, parameter: value})


@pytest.mark.parametrize("value, message", [
    (1e308, r"^line space 1e\+308 um is over the largest 1000 um that aldlay draws$"),
    (1e20, r"^line space 1e\+20 um is over the largest 1000 um that aldlay draws$"),
    (1000.005, r"^line space 1000.005 um is over the largest 1000 um that aldlay draws$"),
    (-1e308, rf"^line space -1e\+308 um {FAR}"),
    (-1e20, rf"^line space -1e\+20 um {FAR}"),
])
def test_huge_line_space(value, message):
    drawer, defaults, _ = OTHER_COUNTS["draw_ratio"]
    with pytest.raises(ValueError, match=message):
        drawer(new_cell(), **{**defaults, "line_space": value})


# whole numbers
@pytest.mark.parametrize("function, parameter", [(name, parameter) for name, entry in WHOLE.items() for parameter in entry])
def test_huge_count_is_named(function, parameter):
    spoken = WHOLE[function][parameter]
    with pytest.raises(ValueError, match=rf"^{spoken} {10 ** 20} gives a drawing .* over the largest 1000 um"):
        call(function, **{parameter: 10 ** 20})


@pytest.mark.parametrize("function, parameter", [(name, parameter) for name, entry in OTHER_COUNTS.items() for parameter in entry[2]])
def test_huge_count_of_the_other_rows(function, parameter):
    drawer, defaults, spoken = OTHER_COUNTS[function]
    with pytest.raises(ValueError, match=rf"^{spoken[parameter]} {10 ** 20} gives a drawing .* over the largest 1000 um"):
        drawer(new_cell(), **{**defaults, parameter: 10 ** 20})


# either side of the grid's limit and of KLayout's coordinate range
def test_grid_limit():
    limit_um = mos.GRID_LIMIT_NM * DBU
    with pytest.raises(ValueError, match=r"^length 9e\+12 um is over the 10 um of the kit's model range$"):
        call("draw_mos", length=9e12)
    with pytest.raises(ValueError, match=rf"^length {shown(limit_um * 1.001)} um {FAR}"):
        call("draw_mos", length=limit_um * 1.001)


def test_small_box_far_out():
    drawn = call("draw_ring", around=(-2e6, 2e6, -2e6 + 5, 2e6 + 5))
    assert drawn.outer[0] < -2e9 and drawn.outer[3] > 2e9
    # the box, the P+ clearance 0.43 um, the ring 0.5 um and the wider implant enclosure 0.24 um (NW.e)
    message = r" um from the origin, past the 2147483.647 um that a KLayout coordinate reaches$"
    for around in ((2147480, 0, 2147485, 5), (0, -2147485, 5, -2147480)):
        with pytest.raises(ValueError, match=r"^around puts an edge of the ring 2147486.170" + message):
            call("draw_ring", around=around)
    with pytest.raises(ValueError, match=r"^around puts an edge of the ring 1000000006.170" + message):
        call("draw_ring", around=(1e9, 0, 1e9 + 5, 5))
