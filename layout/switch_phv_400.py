"""Layout of switch_phv_400: python layout/switch_phv_400.py NETLIST GDS"""

import sys

from aldlay import draw, switch

layout, cell, array = switch.from_netlist(sys.argv[1], "switch_phv_400", "MM1", rows=2)
draw.write(layout, sys.argv[2])
