"""Layout of mos_nhv_nf8_l10: python layout/mos_nhv_nf8_l10.py NETLIST GDS"""

import sys

from aldlay import draw, mos

layout, cell, device = mos.from_netlist(sys.argv[1], "mos_nhv_nf8_l10", "MM1", straps="top")
draw.write(layout, sys.argv[2])
