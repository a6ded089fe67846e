import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from aldlay import draw, mos, picture
from aldlay.tech import KitError, LAYER_PROPERTIES, technology

ROOT = Path(__file__).resolve().parent.parent
NMOS = "sg13_hv_nmos"


def device_gds(path, name="probe", extra_top=None):
    layout = draw.new_layout()
    mos.draw_mos(layout.create_cell(name), NMOS, 4, 0.45, 2)
    if extra_top:
        layout.create_cell(extra_top).shapes(draw.layer_index(layout, technology(), "Metal1")).insert(db.Box(0, 0, 1000, 1000))
    draw.write(layout, path)
    return path


@pytest.fixture
def gds(tmp_path):
    return device_gds(tmp_path / "probe.gds")


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and header[12:16] == b"IHDR"
    return struct.unpack(">II", header[16:24])


def colours(path, step=3):
    pixels = lay.PixelBuffer.read_png(str(path))
    return {pixels.pixel(x, y) & 0xFFFFFF for y in range(0, pixels.height(), step) for x in range(0, pixels.width(), step)}


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "aldlay.picture", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


def fails(capsys, *arguments, match):
    assert picture.main([str(argument) for argument in arguments]) == 2
    error = capsys.readouterr().err
    assert error.startswith("picture: ") and error.count("\n") == 1
    assert match in error


# pictures

def test_picture_with_kit_colours(gds, tmp_path):
    result = picture.export(gds, tmp_path / "probe.png", width=400)
    assert result.properties.name == Path(LAYER_PROPERTIES).name
    assert png_size(result.path) == (400, result.height)
    found = colours(result.path)
    assert len(found) > 5 and 0x000000 in found


def test_picture_with_fixed_colours(gds, tmp_path):
    result = picture.export(gds, tmp_path / "probe.png", width=400, properties=None)
    assert result.properties is None
    assert png_size(result.path) == (400, result.height)
    found = colours(result.path, step=1)
    # Cont is drawn solid, Activ and GatPoly outlined in their colours
    assert {0x00FFFF, 0x00FF00, 0xFF0000} <= found


def test_command_line(gds, tmp_path):
    done = run(gds, tmp_path / "probe.png", "--width", 300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("picture: ") and "of probe" in done.stdout
    assert png_size(tmp_path / "probe.png")[0] == 300


def test_chosen_cell_of_two_tops(tmp_path, capsys):
    path = device_gds(tmp_path / "two.gds", extra_top="other")
    fails(capsys, path, tmp_path / "two.png", match="exactly one top cell")
    assert not (tmp_path / "two.png").exists()
    assert picture.main([str(path), str(tmp_path / "two.png"), "--cell", "probe", "--width", "200"]) == 0
    assert "of probe" in capsys.readouterr().out
    # the other top is a 1 um square, so its picture is square
    other = picture.export(path, tmp_path / "other.png", width=200, cell="other")
    assert other.cell == "other" and png_size(other.path) == (200, 200)
    assert png_size(tmp_path / "two.png") != (200, 200)


def test_old_picture_is_replaced(gds, tmp_path):
    old = tmp_path / "probe.png"
    old.write_text("old picture\n")
    picture.export(gds, old, width=200)
    assert png_size(old)[0] == 200


# width and height

@pytest.mark.parametrize("width", [picture.WIDTHS[0] - 1, picture.WIDTHS[1] + 1, 0, -400])
def test_width_outside_the_range(gds, tmp_path, capsys, width):
    fails(capsys, gds, tmp_path / "probe.png", "--width", width, match="outside")
    assert not (tmp_path / "probe.png").exists()


def test_narrowest_width(gds, tmp_path):
    result = picture.export(gds, tmp_path / "probe.png", width=picture.WIDTHS[0])
    assert png_size(result.path)[0] == picture.WIDTHS[0]


@pytest.mark.parametrize("width, height, expected", [
    (210, 60, 457),  # the comparator's outline
    (60, 210, 1600 * picture.ASPECTS[1]),
    (100, 12.4, 1600 * picture.ASPECTS[0]),
    (100, 12.6, 202),
    (100, 151, 1600 * picture.ASPECTS[1]),
    (100, 149, 2384),
])
def test_height_follows_the_cell_within_limits(width, height, expected):
    assert picture.picture_size(db.DBox(0, 0, width, height), 1600) == expected


def test_only_the_cell_labels_are_shown(gds):
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    view.load_layer_props(str(picture.kit_properties()), index, True)
    picture.top_labels_only(view)
    layers = {}
    node = view.begin_layers()
    while not node.at_end():
        layers[node.current().name] = node.current()
        node.next()
    assert layers["Metal1.text"].has_upper_hier_level() and layers["Metal1.text"].upper_hier_level == 1
    assert not layers["Metal1.drawing"].has_upper_hier_level()
    view._destroy()


@pytest.mark.parametrize("width, height, expected", [
    (210, 60, 3.5),
    (60, 210, 3.5),
    (198, 5.4, 1.35),
    (5.4, 198, 1.35),
])
def test_label_size(width, height, expected):
    assert picture.label_size(db.DBox(0, 0, width, height)) == pytest.approx(expected)


# bad inputs

def test_missing_gds(tmp_path, capsys):
    fails(capsys, tmp_path / "none.gds", tmp_path / "none.png", match="no layout file")


def test_truncated_gds(gds, tmp_path, capsys):
    data = gds.read_bytes()
    broken = tmp_path / "broken.gds"
    broken.write_bytes(data[: len(data) // 2])
    fails(capsys, broken, tmp_path / "broken.png", match="cannot read")
    assert not (tmp_path / "broken.png").exists()


def test_not_a_gds(tmp_path, capsys):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    fails(capsys, text, tmp_path / "text.png", match="cannot read")


def test_missing_output_folder(gds, tmp_path, capsys):
    fails(capsys, gds, tmp_path / "nofolder" / "probe.png", match="no folder")
    assert not (tmp_path / "nofolder").exists()


def test_output_is_a_folder(gds, tmp_path, capsys):
    (tmp_path / "taken.png").mkdir()
    fails(capsys, gds, tmp_path / "taken.png", match="picture: ")


def test_unknown_and_empty_cells(tmp_path, capsys):
    layout = draw.new_layout()
    layout.create_cell("blank")
    draw.write(layout, tmp_path / "blank.gds")
    fails(capsys, tmp_path / "blank.gds", tmp_path / "blank.png", match="cell blank of")
    fails(capsys, tmp_path / "blank.gds", tmp_path / "blank.png", "--cell", "nocell", match="has no cell nocell")


def test_command_line_failure(tmp_path):
    done = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert done.returncode == 2 and not done.stdout
    assert done.stderr.startswith("picture: no layout file") and done.stderr.count("\n") == 1


# the kit's layer properties

def kit(tmp_path, files):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout"
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return tmp_path / "pdk"


def test_kit_properties_found_in_the_kit():
    assert picture.kit_properties().name == Path(LAYER_PROPERTIES).name


def test_kit_without_properties(tmp_path):
    assert picture.kit_properties(kit(tmp_path, {})) is None


def test_cross_section_properties_are_skipped(tmp_path):
    cross_section = "<layer-properties><properties><name>sub</name><source>1/0</source></properties></layer-properties>"
    assert picture.kit_properties(kit(tmp_path, {"tech/xsect/cross_section.lyp": cross_section})) is None


def test_other_properties_file_of_the_kit(tmp_path):
    layers = "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>"
    root = kit(tmp_path, {"tech/xsect/cross_section.lyp": "<layer-properties/>", "tech/other.lyp": layers})
    assert picture.kit_properties(root) == root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "other.lyp"


def test_no_kit(tmp_path):
    with pytest.raises(KitError, match="no kit"):
        picture.kit_properties(tmp_path / "nokit")


def test_makefile_rule():
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "doc/ratio_nhv.png"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert ".venv/bin/python -m aldlay.picture build/gds/ratio_nhv.gds doc/ratio_nhv.png" in done.stdout
