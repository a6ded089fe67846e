"""A PNG picture of a built layout, drawn by KLayout's own renderer with the kit's layer colours."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.lay as lay

from .tech import LAYER_PROPERTIES, KitError, kit_root, technology
from .wiring import LayoutError, load

DEFAULT_WIDTH = 1600
WIDTHS = (100, 8000)  # pixels
ASPECTS = (0.125, 1.5)  # picture height over width
MARGIN = 0.02  # of the cell's longer side, on every side
BACKGROUND = "#000000"

# Colours for when the kit has no layer properties: name, frame and fill colour, dither pattern.
# Every other layer is hidden then. Pattern 1 is hollow, so the wells and implants only outline
# the devices.
FIXED_COLOURS = (
    ("NWell", "#268c6b", 1),
    ("pSD", "#ccb200", 1),
    ("Activ", "#00ff00", 5),
    ("GatPoly", "#ff0000", 5),
    ("Cont", "#00ffff", 0),
    ("Metal1", "#39bfff", 9),
    ("Metal2", "#ccccd9", 10),
    ("Metal3", "#d80000", 9),
    ("Metal4", "#93e837", 10),
)

# use the kit's layer properties
KIT = "kit"


class PictureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Picture:
    path: Path
    cell: str
    width: int
    height: int
    properties: Path | None


def kit_properties(pdk_root=None):
    """The kit's KLayout layer properties file, or None when it has none."""
    root = kit_root(pdk_root)
    named = root / LAYER_PROPERTIES
    if named.is_file():
        return named

    # another .lyp of the kit counts only if it colours the device layers; the cross-section one does not
    for path in sorted((root / "libs.tech" / "klayout").rglob("*.lyp")):
        try:
            if "<name>Activ.drawing</name>" in path.read_text(errors="replace"):
                return path
        except OSError:
            continue
    return None


def fixed_properties(view, index, tech):
    view.clear_layers()
    for name, colour, pattern in FIXED_COLOURS:
        layers = [("drawing", tech.layer(name), pattern)]
        if f"{name}.text" in tech.layers:
            layers.append(("text", tech.layer(name, "text"), 1))
        for purpose, (number, datatype), dither in layers:
            properties = lay.LayerProperties()
            properties.name = f"{name}.{purpose}"
            properties.source = f"{number}/{datatype}@{index + 1}"
            properties.frame_color = properties.fill_color = int(colour[1:], 16)
            properties.dither_pattern = dither
            view.insert_layer(view.end_layers(), properties)


def top_labels_only(view):
    """Hides the labels of the subcells, which would crowd the picture's own pin labels."""
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.name.endswith(".text"):
            node.set_upper_hier_level(1, True, 0)
        layer.next()


def label_size(box):
    """Label height in um: a sixtieth of the longer side, at most a quarter of the shorter one."""
    longer, shorter = max(box.width(), box.height()), min(box.width(), box.height())
    return min(longer / 60, shorter / 4)


def picture_size(box, width):
    """Height in pixels for a picture width pixels wide of box, kept inside ASPECTS."""
    aspect = min(max(box.height() / box.width(), ASPECTS[0]), ASPECTS[1])
    return round(width * aspect)


def export(gds, png, width=DEFAULT_WIDTH, cell=None, properties=KIT):
    """Writes a picture of cell (default the only top cell) of gds to png.

    properties is a .lyp path, KIT for the kit's own file, or None for FIXED_COLOURS."""
    if not WIDTHS[0] <= width <= WIDTHS[1]:
        raise PictureError(f"width {width} px is outside {WIDTHS[0]} to {WIDTHS[1]} px")
    png = Path(png)
    if not png.parent.is_dir():
        raise PictureError(f"no folder {png.parent} for the picture {png.name}")
    try:
        _, top = load(gds, cell)
    except LayoutError as error:
        raise PictureError(str(error)) from error
    if top.bbox().empty():
        raise PictureError(f"cell {top.name} of {gds} is empty")

    # colours
    try:
        if properties == KIT:
            properties = kit_properties()
        tech = None if properties else technology()
    except KitError as error:
        raise PictureError(f"no layer colours: {error}") from error

    # An old picture is removed first, so a failed export never leaves it looking new.
    if png.is_file():
        png.unlink()

    # view of the whole hierarchy
    view = lay.LayoutView()
    try:
        view.set_config("background-color", BACKGROUND)
        view.set_config("grid-visible", "false")
        index = view.load_layout(str(gds), False)
        view.cellview(index).cell_name = top.name
        if properties:
            view.load_layer_props(str(properties), index, True)
        else:
            fixed_properties(view, index, tech)
        view.max_hier()
        top_labels_only(view)

        # Font 2 scales with the view, so pin labels keep their size against the cell. A GDS text
        # of size 0 would otherwise be drawn 0.1 um high.
        box = view.cellview(index).cell.dbbox()
        view.set_config("text-font", "2")
        view.set_config("default-text-size", f"{label_size(box):.3f}")

        margin = MARGIN * max(box.width(), box.height())
        box = box.enlarged(margin, margin)
        height = picture_size(box, width)
        view.zoom_box(box)
        view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    except (RuntimeError, KitError) as error:
        raise PictureError(f"cannot draw {gds}: {error}") from error
    finally:
        view._destroy()
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture to {png}")
    return Picture(png, top.name, width, height, properties)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m aldlay.picture", description="A PNG picture of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=DEFAULT_WIDTH, metavar="PIXELS", help=f"picture width (default {DEFAULT_WIDTH})")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    options = parser.parse_args(arguments)
    try:
        picture = export(options.gds, options.png, options.width, options.cell)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    colours = picture.properties.name if picture.properties else "fixed colours"
    print(f"picture: {picture.path} is {picture.width} x {picture.height} px of {picture.cell}, colours from {colours}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
