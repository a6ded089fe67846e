#!/usr/bin/env python3
"""Switch-current and VOUT figures from a rectifier wrdata file."""
import sys

import numpy as np


def integrate(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def read(path):
    """time, v(a), v(vout), v(gate) and the MS current from a wrdata file"""
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def window(time, start, stop):
    return (time >= start) & (time <= stop)


def summarize(path, period):
    time, node_a, vout, gate, current = read(path)
    stop = time[-1]

    # turn-off events after the first source reversal
    after = time > period / 2
    off = gate > 0.5 * vout
    rising = np.flatnonzero(after[1:] & off[1:] & ~off[:-1]) + 1
    falling = np.flatnonzero(after[1:] & ~off[1:] & off[:-1]) + 1

    # last period
    last = window(time, stop - period, stop)
    forward = integrate(time[last], np.clip(current[last], 0, None))
    reverse = integrate(time[last], np.clip(-current[last], 0, None))
    off_fraction = integrate(time[last], off[last].astype(float)) / period

    first = window(time, 0, period)
    mean_first = integrate(time[first], vout[first]) / period
    mean_last = integrate(time[last], vout[last]) / period

    print(f"run                          {path}")
    print(f"gate max after T/2           {gate[after].max():.4f} V")
    print(f"turn-off events after T/2    {len(rising)}")
    if len(rising):
        print(f"first turn-off after T/2     {time[rising[0]] * 1e3:.4f} ms")
    print(f"turn-on events after T/2     {len(falling)}")
    print(f"MS off time, last period     {off_fraction * 100:.1f} %")
    print(f"peak reverse current, run    {max(-current[after].min(), 0) * 1e6:.2f} uA")
    print(f"peak reverse current, last   {max(-current[last].min(), 0) * 1e6:.2f} uA")
    print(f"peak forward current, last   {current[last].max() * 1e6:.2f} uA")
    print(f"min v(a)-v(vout), last       {(node_a[last] - vout[last]).min() * 1e3:.3f} mV")
    print(f"forward charge, last period  {forward * 1e9:.2f} nC")
    print(f"reverse charge, last period  {reverse * 1e9:.2f} nC")
    print(f"net charge, last period      {(forward - reverse) * 1e9:.2f} nC")
    print(f"reverse share (rev/fwd)      {reverse / forward * 100 if forward else float('nan'):.2f} %")
    print(f"VOUT mean, first period      {mean_first:.4f} V")
    print(f"VOUT mean, last period       {mean_last:.4f} V")
    print(f"VOUT at end                  {vout[-1]:.4f} V")
    print()


if __name__ == "__main__":
    summarize(sys.argv[1], float(sys.argv[2]))
