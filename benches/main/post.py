#!/usr/bin/env python3
"""Integrates the main bench's energies, charges and period means from main.raw with NumPy and prints
meas_gap, the largest disagreement with what the deck printed, in tolerances."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# signoff may start us with a python3 that does not have the project installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aldlay.raw import RawError, integral, read  # noqa: E402
from aldlay.runlog import RunLogError, printed, read_log, run_files  # noqa: E402

VECTORS = ("time", "v(in1)", "v(in2)", "v(vout)", "i(vin1)", "i(vpin)")
QUANTITIES = ("energy_in", "energy_out", "charge_forward", "charge_reverse", "vout_prev", "vout_last")
RELATIVE = 1e-4
VOLTAGE_FLOOR = 1e-6
SHARE_FLOOR = 1e-7
PERIOD = 0.01


class PostError(Exception):
    pass


def load(path):
    plots = read(path)
    if len(plots) != 1:
        raise PostError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    vectors = {name: plot.vector(name) for name in VECTORS}
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise PostError(f"{path}: {name} holds a value that is not finite")
    return vectors


def quantities(vectors, period):
    """The deck's quantities over the last period of the data, and the period before it for vout_prev"""
    time = vectors["time"]
    end = float(time[-1])
    last, previous = end - period, end - 2 * period
    source = vectors["i(vin1)"]
    power_in = (vectors["v(in1)"] - vectors["v(in2)"]) * -source
    forward = np.abs(source) * (power_in > 0)
    reverse = np.abs(source) * (power_in < 0)
    return {
        "energy_in": integral(time, power_in, last, end),
        "energy_out": integral(time, vectors["v(vout)"] * vectors["i(vpin)"], last, end),
        "charge_forward": integral(time, forward, last, end),
        "charge_reverse": integral(time, reverse, last, end),
        "vout_prev": integral(time, vectors["v(vout)"], previous, last) / period,
        "vout_last": integral(time, vectors["v(vout)"], last, end) / period,
    }


def gaps(numpy, deck):
    """|NumPy minus deck| of each quantity over its tolerance: 0.01 % of the value plus a floor of 1e-7 of
    the input energy or forward charge, or 1 uV"""
    floors = {"energy_in": SHARE_FLOOR * abs(numpy["energy_in"]), "energy_out": SHARE_FLOOR * abs(numpy["energy_in"]),
              "charge_forward": SHARE_FLOOR * abs(numpy["charge_forward"]),
              "charge_reverse": SHARE_FLOOR * abs(numpy["charge_forward"]),
              "vout_prev": VOLTAGE_FLOOR, "vout_last": VOLTAGE_FLOOR}
    result = {}
    for name in QUANTITIES:
        tolerance = RELATIVE * abs(numpy[name]) + floors[name]
        if not tolerance > 0:
            raise PostError(f"{name} has no tolerance: the NumPy integral of the floor's quantity is zero")
        result[name] = abs(numpy[name] - deck[name]) / tolerance
    return result


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", type=Path, help="default $SIGNOFF_DIR/main.raw")
    parser.add_argument("--log", type=Path, help="default $SIGNOFF_DIR/run.log")
    parser.add_argument("--period", type=float, default=PERIOD, help="source period in s (default 0.01)")
    options = run_files(parser.parse_args(argv), {"raw": "main.raw", "log": "run.log"})
    if not (math.isfinite(options.period) and options.period > 0):
        raise PostError(f"the period must be a positive number of seconds, not {options.period}")
    return options


def main(argv=None):
    try:
        options = arguments(argv)
        text = read_log(options.log)
        deck = {name: printed(text, name) for name in QUANTITIES}
        numpy = quantities(load(options.raw), options.period)
        result = gaps(numpy, deck)
    except (PostError, RawError, RunLogError) as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1

    for name in QUANTITIES:
        print(f"numpy_{name} = {numpy[name]:.10e}")
    for name in QUANTITIES:
        print(f"gap_{name} = {result[name]:.6g}")
    print(f"meas_gap = {max(result.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
