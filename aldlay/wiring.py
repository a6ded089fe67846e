"""Loading, layers, contacts, metals and labels of a flattened layout cell, for our layout checks."""

from pathlib import Path

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = tuple(f"Via{level}" for level in range(1, 5))


class LayoutError(ValueError):
    pass


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise LayoutError(f"{path} has no cell {cell}")
        return layout, found
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path} must have exactly one top cell or a --cell choice, it has {len(tops)} ({names})")
    return layout, tops[0]


def region(layout, cell, tech, name, purpose="drawing"):
    index = layout.find_layer(*tech.layer(name, purpose))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def taps(layout, cell, tech):
    """The body ties: P+ (Activ under pSD outside NWell) and N+ (Activ not under pSD in NWell)."""
    activ, implant, well = (region(layout, cell, tech, name) for name in ("Activ", "pSD", "NWell"))
    return (activ & implant) - well, (activ - implant) & well


class Wiring:
    """A LayoutToNetlist of the cell with Cont, Metal1 to Metal5 and their vias connected.

    A caller registers and connects its own layers to self.contact, then calls extract()."""

    def __init__(self, layout, cell, tech):
        self.layout, self.cell, self.tech = layout, cell, tech
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.contact = self.register("Cont", self.region("Cont"))
        self.metals = [self.register(name, self.region(name)) for name in METALS]
        vias = [self.register(name, self.region(name)) for name in VIAS]
        self.extractor.connect(self.contact, self.metals[0])
        for lower, via, upper in zip(self.metals, vias, self.metals[1:]):
            self.extractor.connect(lower, via)
            self.extractor.connect(via, upper)

    def region(self, name):
        return region(self.layout, self.cell, self.tech, name)

    def register(self, name, shapes):
        self.extractor.register(shapes, name)
        self.extractor.connect(shapes)
        return shapes

    def extract(self):
        self.extractor.extract_netlist()

    def labels(self):
        """(text, metal name, net or None) for every label on the Metal1 to Metal5 text layers."""
        for metal, shapes in zip(METALS, self.metals):
            index = self.layout.find_layer(*self.tech.layer(metal, "text"))
            if index is None:
                continue
            for label in db.Texts(self.cell.begin_shapes_rec(index)).each():
                yield label, metal, self.extractor.probe_net(shapes, label.position())
