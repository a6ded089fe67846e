"""Layout of pair_nhv_cc: python layout/pair_nhv_cc.py NETLIST GDS"""

import sys

from aldlay import draw, pair

layout, cell, drawn = pair.from_netlist(sys.argv[1], "pair_nhv_cc", "MM1", "MM2", pattern="ABBA/BAAB")
draw.write(layout, sys.argv[2])
