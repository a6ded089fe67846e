"""Layout of ratio_nhv: python layout/ratio_nhv.py NETLIST GDS"""

import sys

from aldlay import draw, ratio

layout, cell, drawn = ratio.from_netlist(sys.argv[1], "ratio_nhv", "MM1", "MM2", pattern="AAAABBBBxBAABBAAA")
draw.write(layout, sys.argv[2])
