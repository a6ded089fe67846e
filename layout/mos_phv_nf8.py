"""Layout of mos_phv_nf8: python layout/mos_phv_nf8.py NETLIST GDS"""

import sys

from aldlay import draw, mos, netlist

source, target = sys.argv[1:3]
device = netlist.device(source, "mos_phv_nf8", "MM1")
layout = draw.new_layout()
cell = layout.create_cell("mos_phv_nf8")
mos.draw_mos(cell, device.model, device.width, device.length, device.fingers, straps="top")
draw.write(layout, target)
