import math
import re

import klayout.db as db
import pytest

from aldlay import draw, route
from aldlay.route import RouteError, Router, Terminal
from aldlay.tech import technology
from aldlay.wiring import Wiring

TECH = technology()
SPACE = TECH.nm("Mn_b")
BAND = (10000, 12000)


LAYOUTS = []


def new_cell():
    # the cell lives only as long as its layout, which the test keeps
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    return layout.create_cell("routed")


def bus(cell, net, box, metal="Metal2"):
    draw.rect(cell, TECH, metal, box)
    return Terminal(net, metal, box, 0, net)


def spaces(cell):
    """Space and notch errors of every routed metal and via layer of the cell."""
    found = {}
    layout = cell.layout()
    for name, rule in (("Metal1", "M1_b"), ("Metal2", "Mn_b"), ("Metal3", "Mn_b"), ("Metal4", "Mn_b"),
                       ("Via1", "V1_b"), ("Via2", "Vn_b"), ("Via3", "Vn_b")):
        region = db.Region(cell.begin_shapes_rec(draw.layer_index(layout, TECH, name)))
        errors = region.space_check(TECH.nm(rule)).count()
        if errors:
            found[name] = errors
    return found


def nets_of(cell, points):
    """The extracted net at each labelled point (metal, x, y), by name."""
    wiring = Wiring(cell.layout(), cell, TECH)
    wiring.extract()
    found = {}
    for name, (metal, x, y) in points.items():
        shapes = wiring.metals[int(metal[-1]) - 1]
        net = wiring.extractor.probe_net(shapes, db.Point(x, y))
        found[name] = None if net is None else net.cluster_id
    return found


def test_two_nets_are_joined_and_kept_apart():
    cell = new_cell()
    a1 = bus(cell, "a", (0, 0, 5000, 500))
    a2 = bus(cell, "a", (20000, 0, 25000, 500))
    b1 = bus(cell, "b", (0, 20000, 5000, 20500))
    b2 = bus(cell, "b", (20000, 20000, 25000, 20500))
    router = Router(cell, TECH, BAND)
    router.route("a", [a1, a2], 0)
    router.route("b", [b1, b2], 1)
    assert spaces(cell) == {}
    found = nets_of(cell, {"a1": ("Metal2", 100, 250), "a2": ("Metal2", 24900, 250),
                           "b1": ("Metal2", 100, 20250), "b2": ("Metal2", 24900, 20250)})
    assert found["a1"] == found["a2"] != found["b1"] == found["b2"]
    assert router.length["a"] == pytest.approx(router.length["b"], abs=5000)


def test_gate_bar_on_metal1_gets_a_via_stack():
    cell = new_cell()
    bar = bus(cell, "g", (0, 0, 3000, 260), "Metal1")
    other = bus(cell, "g", (0, 20000, 3000, 20500))
    Router(cell, TECH, BAND).route("g", [bar, other], 0)
    assert spaces(cell) == {}
    found = nets_of(cell, {"bar": ("Metal1", 100, 130), "other": ("Metal2", 100, 20250)})
    assert found["bar"] == found["other"]


@pytest.mark.parametrize("gap, lands", [(SPACE, True), (SPACE - 5, False)])
def test_foreign_shape_just_inside_the_space_is_avoided(gap, lands):
    """A foreign Metal2 line beside the only place on a short Metal1 terminal where its pad fits."""
    cell = new_cell()
    terminal = bus(cell, "g", (0, 0, 300, 260), "Metal1")
    pad_edge = 150 + route.PAD[1] // 2
    draw.rect(cell, TECH, "Metal2", (pad_edge + gap, -3000, pad_edge + gap + 300, 3000))
    draw.rect(cell, TECH, "Metal2", (-pad_edge - gap - 300, -3000, -pad_edge - gap, 3000))
    other = bus(cell, "g", (0, 20000, 3000, 20500))
    router = Router(cell, TECH, BAND)
    if lands:
        router.route("g", [terminal, other], 0)
        assert spaces(cell) == {}
    else:
        with pytest.raises(RouteError, match="no room to land net g on g"):
            router.route("g", [terminal, other], 0)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_branches_of_two_nets_on_one_column_take_different_places(first, second):
    """Two terminals stacked above each other: whichever net goes first, the other branch moves."""
    cell = new_cell()
    terminals = {"a": bus(cell, "a", (0, 0, 3000, 500)), "b": bus(cell, "b", (0, 3000, 3000, 3500))}
    partners = {"a": bus(cell, "a", (0, 20000, 3000, 20500)), "b": bus(cell, "b", (0, 23000, 3000, 23500))}
    router = Router(cell, TECH, BAND)
    router.route(first, [terminals[first], partners[first]], 0)
    router.route(second, [terminals[second], partners[second]], 1)
    assert spaces(cell) == {}
    found = nets_of(cell, {"a": ("Metal2", 100, 250), "b": ("Metal2", 100, 3250)})
    assert found["a"] != found["b"]


def test_same_net_branches_never_leave_a_notch():
    """Two terminals of one net whose middles lie 0.45 um apart: their branches join or keep the space."""
    cell = new_cell()
    left = bus(cell, "a", (0, 0, 600, 500))
    right = bus(cell, "a", (1050, 20000, 1650, 20500))
    Router(cell, TECH, BAND).route("a", [left, right], 0)
    assert spaces(cell) == {}


def test_lone_column_trunk_meets_the_area_rule():
    cell = new_cell()
    below = bus(cell, "a", (0, 0, 600, 500))
    above = bus(cell, "a", (0, 20000, 600, 20500))
    Router(cell, TECH, BAND).route("a", [below, above], 0)
    metal3 = db.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), TECH, "Metal3")))
    assert min(polygon.area() for polygon in metal3.merged().each()) >= TECH.rule("Mn_d") * 1e6


@pytest.mark.parametrize("slot", [-1, 4])
def test_slot_outside_the_band_fails(slot):
    cell = new_cell()
    terminals = [bus(cell, "a", (0, 0, 600, 500)), bus(cell, "a", (0, 20000, 600, 20500))]
    with pytest.raises(RouteError, match=f"holds no slot {slot} for net a"):
        Router(cell, TECH, (10000, 12000)).route("a", terminals, slot)


def test_net_without_terminals_fails():
    with pytest.raises(RouteError, match="net a has no terminal to route"):
        Router(new_cell(), TECH, BAND).route("a", [], 0)


def test_terminal_on_an_unknown_metal_fails():
    with pytest.raises(RouteError, match="terminal pad is on Metal9, which is none of Metal1"):
        Router(new_cell(), TECH, BAND).route("a", [Terminal("a", "Metal9", (0, 0, 600, 500), 0, "pad")], 0)


def test_terminal_of_another_net_fails():
    cell = new_cell()
    with pytest.raises(RouteError, match="terminal b is on net b, not a"):
        Router(cell, TECH, BAND).route("a", [bus(cell, "b", (0, 0, 600, 500))], 0)


def test_extension_reaches_past_a_crowded_bus():
    """A short bus whose top is fully taken by foreign Metal3 lands on a Metal2 extension beside it."""
    cell = new_cell()
    terminal = Terminal("a", "Metal2", (0, 0, 600, 500), 3000, "short")
    draw.rect(cell, TECH, "Metal2", terminal.box)
    draw.rect(cell, TECH, "Metal3", (-200, -1000, 800, 1500))
    other = bus(cell, "a", (0, 20000, 600, 20500))
    Router(cell, TECH, BAND).route("a", [terminal, other], 0)
    assert spaces(cell) == {}
    found = nets_of(cell, {"short": ("Metal2", 300, 250), "other": ("Metal2", 300, 20250)})
    assert found["short"] == found["other"]


# Malformed arguments, each refused by name


def pair_of(cell, net="a"):
    return [bus(cell, net, (0, 0, 5000, 500)), bus(cell, net, (20000, 0, 25000, 500))]


def shape_count(cell):
    return sum(cell.shapes(index).size() for index in cell.layout().layer_indexes())


@pytest.mark.parametrize("band, message", [
    ("10000 12000", r"^band '10000 12000' must be two whole numbers of nm \(bottom, top\)$"),
    ((10000,), r"^band \(10000,\) must be two whole numbers of nm"),
    (None, r"^band None must be two whole numbers of nm"),
    ((math.nan, 12000), r"^band bottom nan must be a whole number of nm$"),
    ((10000, 12000.0), r"^band top 12000.0 must be a whole number of nm$"),
    ((10000, "12000"), r"^band top '12000' must be a whole number of nm$"),
    ((True, 12000), r"^band bottom True must be a whole number of nm$"),
    ((10001, 12000), r"^band bottom 10001 nm is off the 5 nm grid$"),
    ((10000, 12001), r"^band top 12001 nm is off the 5 nm grid$"),
    ((10, 12), r"^band \(10, 12\) is 2 nm tall and holds no trunk of 300 nm; note that the router takes nm$"),
    ((12000, 10000), r"^band \(12000, 10000\) is -2000 nm tall"),
    ((10000, 10000 + route.LINE - 5), r"^band \(10000, 10295\) is 295 nm tall"),
    ((10 ** 20, 10 ** 20 + 2000), r"^band bottom 100000000000000000000 nm is outside -\d+ to \d+ nm$"),
])
def test_band_refused(band, message):
    with pytest.raises(RouteError, match=message):
        Router(new_cell(), TECH, band)


def test_band_of_one_trunk_routes():
    cell = new_cell()
    Router(cell, TECH, (10000, 10000 + route.LINE)).route("a", pair_of(cell), 0)
    assert spaces(cell) == {}


@pytest.mark.parametrize("spacing, message", [
    (-100, r"^spacing -100 nm is under the 210 nm of Mn.b$"),
    (SPACE - 5, r"^spacing 205 nm is under the 210 nm of Mn.b$"),
    (212, r"^spacing 212 nm is off the 5 nm grid$"),
    (240.0, r"^spacing 240.0 must be a whole number of nm$"),
    ("240", r"^spacing '240' must be a whole number of nm$"),
    (math.nan, r"^spacing nan must be a whole number of nm$"),
    (route.LONGEST + 5, r"^spacing 1000005 nm is outside -\d+ to 1000000 nm$"),
])
def test_spacing_refused(spacing, message):
    with pytest.raises(RouteError, match=message):
        Router(new_cell(), TECH, BAND, spacing=spacing)


@pytest.mark.parametrize("spacing", [SPACE, 400])
def test_spacing_at_and_above_the_rule_routes(spacing):
    cell = new_cell()
    router = Router(cell, TECH, BAND, spacing=spacing)
    router.route("a", pair_of(cell), 0)
    assert router.spacing["Metal3"] == spacing
    assert spaces(cell) == {}


def test_largest_spacing_is_taken():
    assert Router(new_cell(), TECH, BAND, spacing=route.LONGEST).spacing["Metal4"] == route.LONGEST


def test_cell_and_tech_refused():
    with pytest.raises(RouteError, match=r"^cell 'routed' must be a klayout.db.Cell$"):
        Router("routed", TECH, BAND)
    with pytest.raises(RouteError, match=r"^tech None must be the kit's Technology"):
        Router(new_cell(), None, BAND)
    layout = db.Layout()
    layout.dbu = 0.005
    LAYOUTS.append(layout)
    with pytest.raises(RouteError, match=r"^cell coarse lies in a layout whose database unit is 0.005 um"):
        Router(layout.create_cell("coarse"), TECH, BAND)


@pytest.mark.parametrize("net", [None, "", 5])
def test_net_refused(net):
    cell = new_cell()
    with pytest.raises(RouteError, match=rf"^net {re.escape(repr(net))} must be a net name"):
        Router(cell, TECH, BAND).route(net, pair_of(cell), 0)


@pytest.mark.parametrize("slot", ["0", 0.0, None, True, math.nan])
def test_slot_of_another_type_refused(slot):
    cell = new_cell()
    with pytest.raises(RouteError, match=rf"^slot {re.escape(repr(slot))} of net a must be a whole number of at least 0$"):
        Router(cell, TECH, BAND).route("a", pair_of(cell), slot)


@pytest.mark.parametrize("prefer", ["5000", 5000.5, math.inf])
def test_prefer_refused(prefer):
    cell = new_cell()
    with pytest.raises(RouteError, match=rf"^prefer {re.escape(repr(prefer))} must be a whole number of nm$"):
        Router(cell, TECH, BAND).route("a", pair_of(cell), 0, prefer=prefer)


def test_prefer_past_the_coordinates_refused():
    cell = new_cell()
    with pytest.raises(RouteError, match=rf"^prefer {route.FARTHEST + 1} nm is outside -{route.FARTHEST} to {route.FARTHEST} nm$"):
        Router(cell, TECH, BAND).route("a", pair_of(cell), 0, prefer=route.FARTHEST + 1)
    with pytest.raises(RouteError, match=rf"^prefer {-route.FARTHEST - 1} nm is outside"):
        Router(cell, TECH, BAND).route("a", pair_of(cell), 0, prefer=-route.FARTHEST - 1)


def test_prefer_moves_the_landing_of_a_long_terminal():
    cell = new_cell()
    long_bus = bus(cell, "a", (0, 0, 20000, 500))
    other = bus(cell, "a", (0, 20000, 600, 20500))
    landings = Router(cell, TECH, BAND).route("a", [long_bus, other], 0, prefer=15000)
    assert landings[0].x == 15000
    assert spaces(cell) == {}


@pytest.mark.parametrize("terminals, message", [
    ("ab", r"^terminals 'ab' of net a must be a list of Terminal$"),
    (None, r"^terminals None of net a must be a list of Terminal$"),
    (Terminal("a", "Metal2", (0, 0, 600, 500), 0, "single"), r"^terminals Terminal\(.*\) of net a must be a list"),
    ([("a", "Metal2", (0, 0, 600, 500))], r"^terminal \('a', 'Metal2', \(0, 0, 600, 500\)\) must be an aldlay.route.Terminal$"),
])
def test_terminals_of_another_type_refused(terminals, message):
    with pytest.raises(RouteError, match=message):
        Router(new_cell(), TECH, BAND).route("a", terminals, 0)


def test_terminal_of_another_net_is_refused_before_anything_is_drawn():
    cell = new_cell()
    terminals = pair_of(cell) + [bus(cell, "b", (0, 20000, 600, 20500))]
    before = shape_count(cell)
    with pytest.raises(RouteError, match="terminal b is on net b, not a"):
        Router(cell, TECH, BAND).route("a", terminals, 0)
    assert shape_count(cell) == before


def test_net_routed_twice_refused():
    cell = new_cell()
    router = Router(cell, TECH, BAND)
    router.route("a", pair_of(cell), 0)
    with pytest.raises(RouteError, match=r"^net a is routed already; give all its terminals in one call$"):
        router.route("a", [bus(cell, "a", (0, 20000, 600, 20500))], 1)


@pytest.mark.parametrize("fields, message", [
    (dict(box=(0.0, 0.0, 5000.5, 500.0)), r"^terminal f box \(0.0, 0.0, 5000.5, 500.0\) must be four whole numbers of nm"),
    (dict(box=(0, 0, 600)), r"^terminal f box \(0, 0, 600\) must be four whole numbers of nm"),
    (dict(box="0 0 600 500"), r"^terminal f box '0 0 600 500' must be four whole numbers of nm"),
    (dict(box=None), r"^terminal f box None must be four whole numbers of nm"),
    (dict(box=(0, 0, math.nan, 500)), r"^terminal f box \(0, 0, nan, 500\) must be four whole numbers of nm"),
    (dict(box=(600, 0, 0, 500)), r"^terminal f box \(600, 0, 0, 500\) is empty"),
    (dict(box=(0, 0, 600, 0)), r"^terminal f box \(0, 0, 600, 0\) is empty"),
    (dict(box=(0, 0, route.FARTHEST + 1, 500)), r"^terminal f box .* has an edge past the \d+ nm that the router reaches$"),
    (dict(reach=-1), r"^terminal f reach -1 nm is outside 0 to 1000000 nm$"),
    (dict(reach=route.LONGEST + 1), r"^terminal f reach 1000001 nm is outside 0 to 1000000 nm$"),
    (dict(reach=1.5), r"^terminal f reach 1.5 must be a whole number of nm$"),
    (dict(reach="3000"), r"^terminal f reach '3000' must be a whole number of nm$"),
    (dict(net=None), r"^terminal f net None must be a net name"),
    (dict(net=""), r"^terminal f net '' must be a net name"),
    (dict(metal=None), r"^terminal f is on None, which is none of Metal1"),
    (dict(name=5), r"^terminal name 5 must be a string$"),
])
def test_terminal_refused(fields, message):
    with pytest.raises(RouteError, match=message):
        Terminal(**{**dict(net="a", metal="Metal2", box=(0, 0, 600, 500), reach=0, name="f"), **fields})


def test_terminal_at_its_limits_is_taken():
    terminal = Terminal("a", "Metal2", [0, 0, route.FARTHEST, 500], route.LONGEST, "far")
    assert terminal.box == (0, 0, route.FARTHEST, 500) and terminal.reach == route.LONGEST


def test_terminal_changed_after_it_was_made_is_refused():
    cell = new_cell()
    terminals = pair_of(cell)
    terminals[1].box = (20000.0, 0, 25000, 500)
    with pytest.raises(RouteError, match=r"^terminal a box \(20000.0, 0, 25000, 500\) must be four whole numbers"):
        Router(cell, TECH, BAND).route("a", terminals, 0)


def test_terminal_off_the_grid_refused():
    cell = new_cell()
    terminals = [Terminal("a", "Metal2", (0, 0, 5001, 500), 0, "odd"), bus(cell, "a", (20000, 0, 25000, 500))]
    with pytest.raises(RouteError, match=r"^terminal odd box \(0, 0, 5001, 500\) is off the 5 nm grid$"):
        Router(cell, TECH, BAND).route("a", terminals, 0)


@pytest.mark.parametrize("arguments, message", [
    (dict(terminal="a"), r"^terminal 'a' must be an aldlay.route.Terminal$"),
    (dict(trunk_y="11000"), r"^trunk_y '11000' must be a whole number of nm$"),
    (dict(trunk_y=11003), r"^trunk_y 11003 nm is off the 5 nm grid$"),
    (dict(prefer=2.5), r"^prefer 2.5 must be a whole number of nm$"),
    (dict(taken=5000), r"^taken 5000 must be a list of whole numbers of nm$"),
    (dict(taken="5000"), r"^taken '5000' must be a list of whole numbers of nm$"),
    (dict(taken=[5000.0]), r"^taken x 5000.0 must be a whole number of nm$"),
])
def test_land_refused(arguments, message):
    cell = new_cell()
    defaults = dict(terminal=bus(cell, "a", (0, 0, 5000, 500)), trunk_y=11000)
    with pytest.raises(RouteError, match=message):
        Router(cell, TECH, BAND).land(**{**defaults, **arguments})


def test_land_finds_a_place_and_draws_nothing():
    cell = new_cell()
    terminal = bus(cell, "a", (0, 0, 5000, 500))
    before = shape_count(cell)
    landing = Router(cell, TECH, BAND).land(terminal, 11000, prefer=1000, taken=[4000])
    assert landing.x == 1000 and landing.y == 250
    assert shape_count(cell) == before


@pytest.mark.parametrize("method", ["reserve", "add", "clear"])
@pytest.mark.parametrize("arguments, message", [
    (dict(metal="Metal5"), r"^metal 'Metal5' must be one of Metal1, Metal2, Metal3, Metal4$"),
    (dict(metal=None), r"^metal None must be one of Metal1"),
    (dict(box=(0.0, 0, 600, 500)), r"^box \(0.0, 0, 600, 500\) must be four whole numbers of nm"),
    (dict(box=(0, 500, 600, 0)), r"^box \(0, 500, 600, 0\) is empty"),
    (dict(net=None), r"^net None must be a net name"),
])
def test_shape_methods_refused(method, arguments, message):
    router = Router(new_cell(), TECH, BAND)
    defaults = dict(metal="Metal3", box=(0, 0, 600, 500), net="a")
    with pytest.raises(RouteError, match=message):
        getattr(router, method)(**{**defaults, **arguments})


def test_shape_methods_on_valid_boxes():
    cell = new_cell()
    router = Router(cell, TECH, BAND)
    router.reserve("Metal3", (0, 0, 600, 500), "a")
    assert not router.clear("Metal3", (0, 500 + SPACE - 5, 600, 1500), "b")
    assert router.clear("Metal3", (0, 500 + SPACE, 600, 1500), "b")
    assert router.add("Metal3", (0, 5000, 600, 5500), "b") == (0, 5000, 600, 5500)
    with pytest.raises(RouteError, match=r"^box \(0, 5000, 601, 5500\) is off the 5 nm grid$"):
        router.add("Metal3", (0, 5000, 601, 5500), "b")
    with pytest.raises(RouteError, match=r"^own \(0, 0, 600\) must be four whole numbers of nm"):
        router.clear("Metal3", (0, 0, 600, 500), "a", own=(0, 0, 600))
