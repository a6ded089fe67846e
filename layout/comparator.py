"""Layout of comparator: python layout/comparator.py NETLIST GDS"""

import sys

import klayout.db as db

from aldlay import cgpair, draw, mos, netlist, ratio, ring, stack
from aldlay.route import CUT, ENDCAP, LINE, PAD, Router, Terminal
from aldlay.tech import technology

CELL = "comparator"
SINKS = "AAAABBBBxBAABBAAA"
PAIR = "BxAAxB"

# rows from the bottom, devices from the left
ROWS = [
    ["DN", "IB", "KB", "SP", "IN", "KN", "D1N", "D2N"],
    ["sinks"],
    ["stack", "IA", "KA", "pair", "DP"],
    ["IP", "KP", "D1P", "D2P"],
]
PMOS_ROWS = 2
GAP = 3000
ROW_GAP = 1000
# the channel between the NMOS and PMOS rows holds a Metal3 trunk for each net
NETS = ["VSS", "nbias", "gate", "sense", "starve_n", "keep_n", "decide", "drive", "out", "starve_p", "keep_p",
        "pbias", "cathode"]
TRUNK_PITCH = 540
# Metal1 that a gate bar or body tie may grow sideways to find room for its vias
REACH = 3000


class Placed:
    """A primitive drawn in its own cell and placed in the top cell at (x, y)."""

    def __init__(self, name, layout, drawn):
        self.name, self.drawn = name, drawn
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
    devices = netlist.read_cell(path, CELL)
    placed = {}

    def child(name):
        return layout.create_cell(f"{CELL}_{name}")

    units = [f"MMR{index}" for index in range(7, 0, -1)]
    _, _, drawn = stack.from_netlist(path, CELL, units, into=child("stack"), straps="top", labels=False)
    placed["stack"] = Placed("stack", layout, drawn)
    _, _, drawn = cgpair.from_netlist(path, CELL, "MMPA", "MMPC", pattern=PAIR, diode="B", into=child("pair"), labels=False)
    placed["pair"] = Placed("pair", layout, drawn)
    _, _, drawn = ratio.from_netlist(path, CELL, "MMSA", "MMSC", pattern=SINKS, into=child("sinks"), labels=False)
    placed["sinks"] = Placed("sinks", layout, drawn)
    for row in ROWS:
        for name in row:
            if name not in placed:
                _, _, drawn = mos.from_netlist(path, CELL, f"MM{name}", into=child(name), straps="top", labels=False)
                placed[name] = Placed(name, layout, drawn)
    return devices, placed


def place_rows(top, placed, tech):
    """Places the rows from the bottom up, leaving the channel between the NMOS and PMOS rows."""
    y = 0
    outlines = []
    band = None
    for index, row in enumerate(ROWS):
        if index == len(ROWS) - PMOS_ROWS:
            band = y
            y += channel_height(tech)
        height = max(placed[name].size[3] - placed[name].size[1] for name in row)
        x = 0
        for name in row:
            part = placed[name]
            part.x = x - part.size[0]
            part.y = y - part.size[1]
            top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(part.x, part.y)))
            outlines.append(part.outline)
            x = part.outline[2] + GAP
        y += height + ROW_GAP
    return band, outlines


def channel_height(tech):
    """Room for the trunks, with the N-well ring and its clearances below the PMOS rows."""
    guard = ring.least_space(tech, "nwell") + 500 + tech.nm("NW_e") + 2000
    return max(len(NETS) * TRUNK_PITCH + 2000, guard + 2000)


def centre_rows(placed, width):
    """Each row centred in the widest row, so the long rows set the cell's width."""
    for row in ROWS:
        left = min(placed[name].outline[0] for name in row)
        right = max(placed[name].outline[2] for name in row)
        shift = (width - (right - left)) // 2 - left
        shift -= shift % 10
        for name in row:
            placed[name].x += shift


def join_body_to_source(top, tech, placed, devices):
    """Vias from the body tie to the source bus of every device whose source is on its body net."""
    for name, part in placed.items():
        if name in ("stack", "pair", "sinks"):
            continue
        device = devices[f"MM{name}"]
        if device.nets[2] != device.nets[3]:
            continue
        tie, bus = part.box("B")[1], part.box("S")[1]
        overlap = (max(tie[0], bus[0]), max(tie[1], bus[1]), min(tie[2], bus[2]), min(tie[3], bus[3]))
        draw.via(top, tech, "Metal1", "Metal2", overlap, endcap_axis="x")

    # the stack's far end is on the cathode, as is its body
    tie, bus = placed["stack"].box("B")[1], placed["stack"].box("S")[1]
    draw.via(top, tech, "Metal1", "Metal2", (max(tie[0], bus[0]), max(tie[1], bus[1]), min(tie[2], bus[2]), min(tie[3], bus[3])),
             endcap_axis="x")

    # the matched rows bring their body out on a Metal1 vertical at the left end
    for name, source in (("sinks", "S"), ("pair", "SB")):
        body, line = placed[name].box("B")[1], placed[name].box(source)[1]
        landing = (body[0], line[1], body[2], line[3])
        draw.via(top, tech, "Metal1", "Metal2", landing, endcap_axis="y")
        draw.rect(top, tech, "Metal2", (body[0], line[1], line[0] + 1, line[3]))


def guard(top, tech, placed):
    """An N-well ring on the cathode around the PMOS rows inside a P+ ring on VSS around the cell,
    with one NWell and one thick oxide over everything that they enclose."""
    pmos = draw.bounds(*[placed[name].outline for row in ROWS[-PMOS_ROWS:] for name in row])
    everything = draw.bounds(*[part.outline for part in placed.values()])
    rect = lambda name, box: draw.rect(top, tech, name, box)
    well = ring.draw_ring(top, "nwell", tuple(value / 1000 for value in pmos), net="cathode", label=False, tech=tech)
    # the N+ ring under thick oxide needs NW.e1 of well around it
    well_box = rect("NWell", draw.grow(well.outer, tech.nm("NW_e1")))
    rect("ThickGateOx", everything)
    enclosed = draw.bounds(everything, well_box)
    substrate = ring.draw_ring(top, "p", tuple(value / 1000 for value in enclosed), net="VSS", tech=tech)
    return well, substrate


def pins(top, tech, placed, substrate):
    """anode, cathode and out on Metal4 at the top edge. The anode and cathode reach the input pair
    on twin wires of equal length, each landing on its source line."""
    edge = substrate.outer[3]
    size = 1000
    pair = placed["pair"]
    centre = tech.down((pair.outline[0] + pair.outline[2]) // 2)
    source_a, source_b = pair.box("SA")[1], pair.box("SB")[1]
    level_a, level_b = (source_a[1] + source_a[3]) // 2, (source_b[1] + source_b[3]) // 2
    jog = level_a - level_b
    anode_x, cathode_x = centre + 500, centre - 1000
    boxes = {"anode": (anode_x - size // 2, edge - size, anode_x + size // 2, edge),
             "cathode": (cathode_x - size, edge - size, cathode_x + size // 2, edge)}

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
    def at(name, terminal, net, reach=REACH):
        metal, box = placed[name].box(terminal)
        return Terminal(net, metal, box, reach, f"{name}.{terminal}")

    nmos_sources = [at(name, "S", "VSS") for name in ("DN", "SP", "IN", "KN", "D1N", "D2N")]
    pmos_sources = [at(name, "S", "cathode") for name in ("DP", "IP", "KP", "D1P", "D2P")]
    return {
        "VSS": nmos_sources + [at("sinks", "S", "VSS"), at("stack", "G", "VSS", REACH),
                               at("IB", "B", "VSS", REACH), at("KB", "B", "VSS", REACH)],
        "nbias": [at("stack", "D", "nbias"), at("DN", "D", "nbias"), at("DN", "G", "nbias", REACH),
                  at("SP", "G", "nbias", REACH), at("sinks", "G", "nbias"), at("IN", "G", "nbias", REACH),
                  at("KN", "G", "nbias", REACH)],
        "pbias": [at("SP", "D", "pbias"), at("DP", "D", "pbias"), at("DP", "G", "pbias", REACH),
                  at("IP", "G", "pbias", REACH), at("KP", "G", "pbias", REACH)],
        "gate": [at("pair", "G", "gate"), at("sinks", "DB", "gate")],
        "sense": [at("pair", "DA", "sense"), at("sinks", "DA", "sense"), at("IA", "G", "sense", REACH),
                  at("IB", "G", "sense", REACH), at("KA", "D", "sense"), at("KB", "D", "sense")],
        "starve_p": [at("IP", "D", "starve_p"), at("IA", "S", "starve_p")],
        "starve_n": [at("IN", "D", "starve_n"), at("IB", "S", "starve_n")],
        "decide": [at("IA", "D", "decide"), at("IB", "D", "decide"), at("KA", "G", "decide", REACH),
                   at("KB", "G", "decide", REACH), at("D1P", "G", "decide", REACH), at("D1N", "G", "decide", REACH)],
        "keep_p": [at("KP", "D", "keep_p"), at("KA", "S", "keep_p")],
        "keep_n": [at("KN", "D", "keep_n"), at("KB", "S", "keep_n")],
        "drive": [at("D1P", "D", "drive"), at("D1N", "D", "drive"), at("D2P", "G", "drive", REACH),
                  at("D2N", "G", "drive", REACH)],
        "out": [at("D2P", "D", "out"), at("D2N", "D", "out")],
        "cathode": pmos_sources + [at("stack", "S", "cathode"), at("IA", "B", "cathode", REACH),
                                   at("KA", "B", "cathode", REACH)],
    }


def main(argv):
    tech = technology()
    layout = draw.new_layout()
    top = layout.create_cell(CELL)
    devices, placed = draw_devices(layout, argv[1])

    band, outlines = place_rows(top, placed, tech)
    width = max(box[2] for box in outlines) - min(box[0] for box in outlines)
    centre_rows(placed, width)
    top.clear_insts()
    for part in placed.values():
        top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(part.x, part.y)))
    join_body_to_source(top, tech, placed, devices)
    well, substrate = guard(top, tech, placed)
    boxes, lengths = pins(top, tech, placed, substrate)

    router = Router(top, tech, (band + 1000, band + 1000 + len(NETS) * TRUNK_PITCH))
    nets = terminals(placed)
    nets["VSS"].append(Terminal("VSS", "Metal1", substrate.sides["bottom"], 0, "P+ ring"))
    nets["cathode"] += [Terminal("cathode", "Metal1", well.sides["top"], 0, "N-well ring"),
                        Terminal("cathode", "Metal4", boxes["cathode"], 0, "cathode pin")]
    nets["out"].append(Terminal("out", "Metal4", boxes["out"], 0, "out pin"))
    for net in NETS:
        router.route(net, nets[net])

    top.flatten(-1, True)
    draw.write(layout, argv[2])
    for net in NETS:
        print(f"{net} {router.length[net] / 1000:.1f} um")
    for net, length in lengths.items():
        print(f"twin {net} {length / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
