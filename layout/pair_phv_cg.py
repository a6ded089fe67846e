"""Layout of pair_phv_cg: python layout/pair_phv_cg.py NETLIST GDS"""

import sys

from aldlay import cgpair, draw

layout, cell, drawn = cgpair.from_netlist(sys.argv[1], "pair_phv_cg", "MM1", "MM2", pattern="BxAAxB", diode="B")
draw.write(layout, sys.argv[2])
