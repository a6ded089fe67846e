"""Layout of mos_nhv_nf4: python layout/mos_nhv_nf4.py NETLIST GDS"""

import sys

from aldlay import draw, mos, netlist

source, target = sys.argv[1:3]
device = netlist.device(source, "mos_nhv_nf4", "MM1")
layout = draw.new_layout()
cell = layout.create_cell("mos_nhv_nf4")
mos.draw_mos(cell, device.model, device.width, device.length, device.fingers, straps="both")
draw.write(layout, target)
