#!/usr/bin/env python3
"""Split MS reverse charge of the last period into turn-on and turn-off parts."""
import sys

from summarize import read

path, period = sys.argv[1], float(sys.argv[2])
time, _, vout, gate, current = read(path)
on = gate < 0.5 * vout

# Reverse current right after turn-on (before forward flow starts) is charge
# that VOUT pushes back while v(a) is still below the threshold.
charge = {"turn-on": 0.0, "late turn-off": 0.0, "switch off": 0.0}
phase = "switch off"
start = time[-1] - period
for index in range(1, len(time)):
    if on[index] and not on[index - 1]:
        phase = "turn-on"
    elif not on[index]:
        phase = "switch off"
    elif phase == "turn-on" and current[index] > 1e-6:
        phase = "late turn-off"
    if time[index] > start:
        reverse = max(-0.5 * (current[index] + current[index - 1]), 0.0)
        charge[phase] += reverse * (time[index] - time[index - 1])

for phase, value in charge.items():
    print(f"{path}  reverse charge, {phase:13s}  {value * 1e9:8.2f} nC")
