"""Layout of comparator: python layout/comparator.py NETLIST GDS"""

import sys

import klayout.db as db

from aldlay import cgpair, draw, mos, netlist, ratio, ring, stack
from aldlay.route import CUT, ENDCAP, LINE, PAD, Router, Terminal
from aldlay.tech import technology

CELL = "comparator"
SINKS = "AAAABBBBxBAABBAAA"
PAIR = "BxAAxB"
# The sink row's A and B devices. Its drain lines are the sense node and the pair's gate, which
# would couple over the whole row and slow the sense node by the pair's gain, so the source line
# lies between them and the lines keep 1 um apart.
SINK_DEVICES = ("MMSA", "MMSC")
SINK_LINES = ("DA", "S", "DB")
SINK_LINE_SPACE = 1.0

# Regions from the bottom up, each a list of rows of devices or of columns, a column being rows
# of devices from the bottom. The pair sits in the middle, with IP's upper row between it and the
# top edge and far from the output stage at the far right. The starved inverter, the keeper and
# the first inverter of the driver sit beside the pair and below it, so the sense and decide nodes
# stay short. The sink row is centred. IP is drawn as two halves of 8 fingers, which LVS merges.
NMOS = [["DN", "IB", "KB", "D1N", "IN", "KN", "SP", "D2N"], ["sinks"]]
PMOS = [["stack", "KP", "IA", "KA", "D1P", "pair", "DP", "D2P"], ["IP1", "IP2"]]
CENTRED = [["sinks"]]
# the output stage keeps to the right edge, beyond the end of the sink row
RIGHT = ("D2N", "D2P")
HALVES = {"IP1": "IP", "IP2": "IP"}
GAP = 3000
ROW_GAP = 1000
# The channel between the NMOS and PMOS rows holds a Metal3 trunk for each net, in this order from
# the bottom. The out pin and the nets of the small switches are routed first, as they leave the
# router little choice, and the nets of long buses last.
NETS = ["VSS", "nbias", "gate", "sense", "starve_n", "keep_n", "decide", "drive", "out", "starve_p", "keep_p",
        "pbias", "cathode"]
ROUTE_FIRST = ["out", "gate", "sense", "decide", "starve_n", "keep_n", "starve_p", "keep_p", "cathode", "drive"]
TRUNK_PITCH = 540
CHANNEL_MARGIN = 500
# how far a terminal's metal may grow sideways to find room for its vias
REACH = 3000


class Placed:
    """A primitive drawn in its own cell and placed in the top cell at (x, y)."""

    def __init__(self, name, drawn, nets):
        self.name, self.drawn, self.nets = name, drawn, nets
        self.cell = drawn.cell
        box = self.cell.bbox()
        self.size = (box.left, box.bottom, box.right, box.top)
        self.x = self.y = 0

    def box(self, terminal):
        metal, (left, bottom, right, top) = self.drawn.terminals[terminal]
        return metal, (left + self.x, bottom + self.y, right + self.x, top + self.y)

    def moved(self, box):
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)

    @property
    def outline(self):
        return self.moved(self.size)


def draw_devices(layout, path):
    """Draws every device group of the netlist in its own cell, with the net of each terminal."""
    devices = netlist.read_cell(path, CELL)
    placed = {}

    def child(name):
        return layout.create_cell(f"{CELL}_{name}")

    def keep(name, drawn, nets):
        placed[name] = Placed(name, drawn, nets)

    units = [f"MMR{index}" for index in range(7, 0, -1)]
    _, _, drawn = stack.from_netlist(path, CELL, units, into=child("stack"), straps="top", labels=False)
    first, last = devices[units[0]], devices[units[-1]]
    keep("stack", drawn, {"D": first.nets[0], "G": first.nets[1], "S": last.nets[2], "B": first.nets[3]})

    _, _, drawn = cgpair.from_netlist(path, CELL, "MMPA", "MMPC", pattern=PAIR, diode="B", into=child("pair"),
                                      labels=False)
    one, other = devices["MMPA"], devices["MMPC"]
    keep("pair", drawn, {"G": one.nets[1], "DA": one.nets[0], "SA": one.nets[2], "SB": other.nets[2], "B": one.nets[3]})

    _, _, drawn = ratio.from_netlist(path, CELL, *SINK_DEVICES, pattern=SINKS, into=child("sinks"), labels=False,
                                     lines=SINK_LINES, line_space=SINK_LINE_SPACE)
    one, other = (devices[name] for name in SINK_DEVICES)
    keep("sinks", drawn, {"G": one.nets[1], "DA": one.nets[0], "DB": other.nets[0], "S": one.nets[2], "B": one.nets[3]})

    for name in names(NMOS + PMOS):
        if name in placed:
            continue
        device = devices[f"MM{HALVES.get(name, name)}"]
        if name in HALVES:
            if device.fingers % 2:
                raise netlist.NetlistError(f"{device.name} has {device.fingers} fingers, which do not split in two halves")
            drawn = mos.draw_mos(child(name), device.model, device.width / 2, device.length, device.fingers // 2,
                                 straps="top", labels=False)
        else:
            _, _, drawn = mos.from_netlist(path, CELL, device.name, into=child(name), straps="top", labels=False)
        keep(name, drawn, dict(zip("DGSB", device.nets)))
    return placed


def names(entries):
    """Every device name in a region list, a row, a column or a name."""
    if isinstance(entries, str):
        return [entries]
    return [name for entry in entries for name in names(entry)]


def extent(entry, placed):
    """Width and height of a device or a column."""
    if isinstance(entry, str):
        box = placed[entry].size
        return box[2] - box[0], box[3] - box[1]
    rows = [row_extent(row, placed) for row in entry]
    return max(width for width, _ in rows), sum(height for _, height in rows) + ROW_GAP * (len(rows) - 1)


def row_extent(row, placed):
    sizes = [extent(entry, placed) for entry in row]
    return sum(width for width, _ in sizes) + GAP * (len(sizes) - 1), max(height for _, height in sizes)


def put(entry, placed, x, y):
    """Places a device or a column with its lower left corner at (x, y)."""
    if isinstance(entry, str):
        part = placed[entry]
        part.x, part.y = x - part.size[0], y - part.size[1]
        return
    for row in entry:
        put_row(row, placed, x, y)
        y += row_extent(row, placed)[1] + ROW_GAP


def put_row(row, placed, x, y):
    for entry in row:
        put(entry, placed, x, y)
        x += extent(entry, placed)[0] + GAP


def floorplan(top, placed, tech):
    """Places the NMOS rows, the channel and the PMOS rows from the bottom up, from one left edge
    or centred. Returns the bottom of the channel."""
    rows = NMOS + PMOS
    width = max(row_extent(row, placed)[0] for row in rows)
    y = 0
    band = None
    for index, row in enumerate(rows):
        if index == len(NMOS):
            band = y
            y += channel_height()
        row_width, row_height = row_extent(row, placed)
        put_row(row, placed, tech.down((width - row_width) // 2) if row in CENTRED else 0, y)
        for name in RIGHT:
            if name in row:
                placed[name].x += width - placed[name].outline[2]
        y += row_height + ROW_GAP
    for part in placed.values():
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(part.x, part.y)))
    return band


def channel_height():
    """Room for the trunks and a margin to the terminals of the rows on either side."""
    return len(NETS) * TRUNK_PITCH + 2 * CHANNEL_MARGIN


def body_source(part):
    """The source terminal that the body tie of part joins, or None when they are on two nets."""
    source = "SB" if "SB" in part.nets else "S"
    return source if part.nets.get(source) == part.nets["B"] else None


def join_body_to_source(top, tech, placed):
    """Vias from the body tie to the source of every device whose source is on its body net. A
    matched row brings its body out on a Metal1 vertical at its left end and meets its source line."""
    for name, part in placed.items():
        source = body_source(part)
        if source is None:
            continue
        if name in ("sinks", "pair"):
            body, line = part.box("B")[1], part.box(source)[1]
            draw.via(top, tech, "Metal1", "Metal2", (body[0], line[1], body[2], line[3]), endcap_axis="y")
            draw.rect(top, tech, "Metal2", (body[0], line[1], line[0] + 1, line[3]))
        else:
            tie, bus = part.box("B")[1], part.box(source)[1]
            overlap = (max(tie[0], bus[0]), max(tie[1], bus[1]), min(tie[2], bus[2]), min(tie[3], bus[3]))
            draw.via(top, tech, "Metal1", "Metal2", overlap, endcap_axis="x")


def guard(top, tech, placed):
    """An N-well ring on the cathode around the PMOS rows inside a P+ ring on VSS around the cell,
    with one NWell and one thick oxide over everything that they enclose."""
    pmos = draw.bounds(*[placed[name].outline for name in names(PMOS)])
    everything = draw.bounds(*[part.outline for part in placed.values()])
    rect = lambda name, box: draw.rect(top, tech, name, box)
    well = ring.draw_ring(top, "nwell", tuple(value / 1000 for value in pmos), net="cathode", label=False, tech=tech)
    # the N+ ring under thick oxide needs NW.e1 of well around it
    well_box = rect("NWell", draw.grow(well.outer, tech.nm("NW_e1")))
    rect("ThickGateOx", everything)
    enclosed = draw.bounds(everything, well_box)
    substrate = ring.draw_ring(top, "p", tuple(value / 1000 for value in enclosed), net="VSS", tech=tech)
    return well, substrate


def pins(top, tech, placed):
    """anode, cathode and out on Metal4 at the top edge. The anode and cathode reach the input pair
    on twin wires of equal length, each landing on its source line."""
    edge = top.bbox().top
    size = 1500
    pair = placed["pair"]
    centre = tech.down((pair.outline[0] + pair.outline[2]) // 2)
    source_a, source_b = pair.box("SA")[1], pair.box("SB")[1]
    level_a, level_b = (source_a[1] + source_a[3]) // 2, (source_b[1] + source_b[3]) // 2
    jog = level_a - level_b
    anode_x, cathode_x = centre + 1200, centre - 1200
    # each pin reaches outwards from its twin, which leaves the cathode pin room for its trunk branch
    boxes = {"anode": (anode_x - LINE, edge - size, anode_x - LINE + size, edge),
             "cathode": (cathode_x + LINE - size, edge - size, cathode_x + LINE, edge)}

    lengths = {}
    for net, x, level, shift in (("anode", anode_x, level_a, jog), ("cathode", cathode_x, level_b, 0)):
        wire = (x - LINE // 2, level - CUT // 2 - ENDCAP, x + LINE // 2, edge)
        draw.rect(top, tech, "Metal4", wire)
        draw.rect(top, tech, "Via3", (x - CUT // 2, level - CUT // 2, x + CUT // 2, level + CUT // 2))
        landing = x + shift
        draw.rect(top, tech, "Metal3", (x - LINE // 2, level - PAD[1] // 2, landing + LINE // 2, level + PAD[1] // 2))
        draw.rect(top, tech, "Via2", (landing - CUT // 2, level - CUT // 2, landing + CUT // 2, level + CUT // 2))
        lengths[net] = (edge - level) + shift
        draw.pin(top, tech, "Metal4", boxes[net], net)

    out_x = tech.down((placed["D2P"].outline[0] + placed["D2P"].outline[2]) // 2)
    boxes["out"] = (out_x - size // 2, edge - size, out_x + size // 2, edge)
    draw.pin(top, tech, "Metal4", boxes["out"], "out")
    return boxes, lengths


def terminals(placed):
    """The terminals of every net, from the nets that the netlist gives each primitive. A body tie
    joined to its source is left out, and so are the pair's sources, which the twins reach."""
    nets = {}
    for name, part in placed.items():
        for terminal, net in part.nets.items():
            if terminal == "B" and body_source(part):
                continue
            if name == "pair" and terminal in ("SA", "SB"):
                continue
            metal, box = part.box(terminal)
            nets.setdefault(net, []).append(Terminal(net, metal, box, REACH, f"{name}.{terminal}"))
    return nets


def build(path):
    """The comparator drawn from the netlist at path: its layout, the placed groups, the routed
    length of every net and the lengths of the two input twins (nm)."""
    tech = technology()
    layout = draw.new_layout()
    top = layout.create_cell(CELL)
    placed = draw_devices(layout, path)

    band = floorplan(top, placed, tech)
    join_body_to_source(top, tech, placed)
    well, substrate = guard(top, tech, placed)
    boxes, lengths = pins(top, tech, placed)

    router = Router(top, tech, (band + CHANNEL_MARGIN, band + CHANNEL_MARGIN + len(NETS) * TRUNK_PITCH))
    nets = terminals(placed)
    nets["VSS"].append(Terminal("VSS", "Metal1", substrate.sides["bottom"], 0, "P+ ring"))
    nets["cathode"] += [Terminal("cathode", "Metal1", well.sides["top"], 0, "N-well ring"),
                        Terminal("cathode", "Metal4", boxes["cathode"], 0, "cathode pin")]
    nets["out"].append(Terminal("out", "Metal4", boxes["out"], 0, "out pin"))
    if set(nets) != set(NETS):
        raise ValueError(f"the channel holds trunks for {', '.join(NETS)}, "
                         f"but the netlist's nets are {', '.join(sorted(nets))}")
    for net in ROUTE_FIRST + [net for net in NETS if net not in ROUTE_FIRST]:
        router.route(net, nets[net], NETS.index(net))

    top.flatten(-1, True)
    return layout, placed, router.length, lengths


def main(argv):
    layout, _, routed, lengths = build(argv[1])
    draw.write(layout, argv[2])
    for net in NETS:
        print(f"{net} {routed[net] / 1000:.1f} um")
    for net, length in lengths.items():
        print(f"twin {net} {length / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
