"""Layout of ratio_nhv_fold: python layout/ratio_nhv_fold.py NETLIST GDS"""

import sys

from aldlay import draw, ratio

layout, cell, drawn = ratio.from_netlist(sys.argv[1], "ratio_nhv_fold", "MM1", "MM2", pattern="ABBAAB/ABxAA/ABBAAB")
draw.write(layout, sys.argv[2])
