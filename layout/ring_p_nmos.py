"""Layout of ring_p_nmos: python layout/ring_p_nmos.py NETLIST GDS"""

import sys

from aldlay import draw, mos, ring
from aldlay.tech import technology

tech = technology()
layout, cell, device = mos.from_netlist(sys.argv[1], "ring_p_nmos", "MM1", straps="both", labels=False)
for name in ("D", "G", "S"):
    draw.pin(cell, tech, *device.terminals[name], name)

# the body tie joins the ring, which carries the VSS pin
ring.body_ring(cell, device, net="VSS")
draw.write(layout, sys.argv[2])
