"""Layout of stack_phv_7: python layout/stack_phv_7.py NETLIST GDS"""

import sys

from aldlay import draw, stack

units = [f"MM{index}" for index in range(1, 8)]
layout, cell, device = stack.from_netlist(sys.argv[1], "stack_phv_7", units, straps="top")
draw.write(layout, sys.argv[2])
