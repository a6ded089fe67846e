import klayout.db as db
import pytest

from aldlay import draw


def count(cell, tech, name, purpose="drawing"):
    return cell.shapes(draw.layer_index(cell.layout(), tech, name, purpose)).size()


def test_cut_row(tech):
    places = draw.cut_layout(tech, "Cont", (0, 0, 1000, 160))
    assert len(places) == 3  # (1000 + 180) // (160 + 180)
    assert all(b[0] - a[2] == 180 for a, b in zip(places, places[1:]))


def test_large_cut_array_takes_the_wider_space(tech):
    # five by five contacts: Cnt.b1 holds in one direction
    places = draw.cut_layout(tech, "Cont", (0, 0, 1600, 1800))
    columns = sorted({place[0] for place in places})
    rows = sorted({place[1] for place in places})
    assert len(columns) == 5 and columns[1] - columns[0] == 340
    assert len(rows) == 5 and rows[1] - rows[0] == 360
    small = draw.cut_layout(tech, "Cont", (0, 0, 1600, 1000))
    rows = sorted({place[1] for place in small})
    assert len(rows) == 3 and rows[1] - rows[0] == 340


def test_cuts_on_grid_and_none_fits(cell, tech):
    box = draw.cuts(cell, tech, "Via1", (3, 0, 1003, 190))
    assert all(value % tech.grid == 0 for value in box)
    with pytest.raises(ValueError, match="no Via1 fits"):
        draw.cuts(cell, tech, "Via1", (0, 0, 185, 500))


def test_via_stack(cell, tech):
    covered = draw.via_stack(cell, tech, (0, 0, 600, 600))
    assert count(cell, tech, "Via1") >= 1 and count(cell, tech, "Via2") >= 1
    assert all(count(cell, tech, metal) >= 1 for metal in ("Metal1", "Metal2", "Metal3"))
    assert covered[0] >= 0 and covered[2] <= 600
    with pytest.raises(ValueError, match="top metal above Metal2"):
        draw.via_stack(cell, tech, (0, 0, 600, 600), bottom="Metal2", top="Metal1")


def test_least_area(tech):
    assert draw.least_area(tech, (0, 0, 260, 260), "M1_d") == (-45, 0, 305, 260)
    assert draw.least_area(tech, (0, 0, 210, 300), "M1_d") == (0, -65, 210, 365)
    assert draw.least_area(tech, (0, 0, 300, 300), "M1_d") == (0, 0, 300, 300)


def test_pin(cell, tech):
    draw.pin(cell, tech, "Metal2", (0, 0, 400, 200), "VOUT")
    texts = list(db.Texts(cell.shapes(draw.layer_index(cell.layout(), tech, "Metal2", "text"))).each())
    assert [(text.string, text.x, text.y) for text in texts] == [("VOUT", 200, 100)]
    assert count(cell, tech, "Metal2", "pin") == 1 and count(cell, tech, "Metal2") == 1


def test_empty_box_fails(cell, tech):
    with pytest.raises(ValueError, match="empty Metal1 box"):
        draw.rect(cell, tech, "Metal1", (10, 0, 10, 100))


def test_target_is_a_new_layout_or_the_cell_given():
    layout, cell = draw.target("fresh")
    assert cell.name == "fresh" and cell.layout() is layout and layout.cells() == 1
    host = layout.create_cell("host")
    again, into = draw.target("ignored", host)
    assert into is host and again is layout and layout.cells() == 2


def test_primitives_from_the_netlist_draw_into_the_cell_given(tech):
    from pathlib import Path

    from aldlay import mos

    netlist = Path(__file__).parent / "cases/two_devices.spice"
    layout = draw.new_layout()
    host = layout.create_cell("host")
    same, cell, device = mos.from_netlist(netlist, "pair_probe", "XM1", into=host)
    assert same is layout and cell is host and device.cell is host
    assert count(host, tech, "Activ") > 0 and layout.cells() == 1
