"""Layout of mirror_phv: python layout/mirror_phv.py NETLIST GDS"""

import sys

from aldlay import draw, mirror

layout, cell, drawn = mirror.from_netlist(sys.argv[1], "mirror_phv", "MM1", "MM2", pattern="IOOI")
draw.write(layout, sys.argv[2])
