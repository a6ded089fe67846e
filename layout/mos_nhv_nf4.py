"""Layout of mos_nhv_nf4: python layout/mos_nhv_nf4.py NETLIST GDS"""

import sys

from aldlay import draw, mos

layout, cell, device = mos.from_netlist(sys.argv[1], "mos_nhv_nf4", "MM1", straps="both")
draw.write(layout, sys.argv[2])
