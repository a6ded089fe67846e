"""Layout of ring_nw_nmos: python layout/ring_nw_nmos.py NETLIST GDS"""

import sys

from aldlay import draw, mos, ring
from aldlay.tech import technology

tech = technology()
layout, cell, device = mos.from_netlist(sys.argv[1], "ring_nw_nmos", "MM1", straps="both", labels=False)
for name in ("D", "G", "S"):
    draw.pin(cell, tech, *device.terminals[name], name)

# the body tie joins the P+ ring (VSS), and the N-well ring outside it has its own pin
guard = ring.body_ring(cell, device, net="VSS")
ring.draw_ring(cell, "nwell", guard, net="VDD")
draw.write(layout, sys.argv[2])
