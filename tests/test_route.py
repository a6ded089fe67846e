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
