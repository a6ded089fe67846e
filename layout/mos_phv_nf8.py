"""Layout of mos_phv_nf8: python layout/mos_phv_nf8.py NETLIST GDS"""

import sys

from aldlay import draw, mos

layout, cell, device = mos.from_netlist(sys.argv[1], "mos_phv_nf8", "MM1", straps="top")
draw.write(layout, sys.argv[2])
