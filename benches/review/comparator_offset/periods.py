#!/usr/bin/env python3
"""Per-period switch charge and VOUT from a rectifier wrdata file."""
import sys

import numpy as np

from summarize import integrate, read, window

path, period = sys.argv[1], float(sys.argv[2])
time, node_a, vout, gate, current = read(path)

print("period  gate_max/V  fwd/nC  rev/nC  rev/fwd%  peak_rev/uA  t_peak_rev/ms  vout_mean/V")
for index in range(int(round(time[-1] / period))):
    part = window(time, index * period, (index + 1) * period)
    forward = integrate(time[part], np.clip(current[part], 0, None))
    reverse = integrate(time[part], np.clip(-current[part], 0, None))
    worst = np.argmin(current[part])
    print(f"{index + 1:6d}  {gate[part].max():10.4f}  {forward * 1e9:6.1f}  {reverse * 1e9:6.1f}"
          f"  {reverse / forward * 100:8.2f}  {-current[part][worst] * 1e6:11.2f}"
          f"  {time[part][worst] * 1e3:13.3f}  {integrate(time[part], vout[part]) / period:11.4f}")
