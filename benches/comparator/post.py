#!/usr/bin/env python3
"""Recomputes the comparator bench's peak draw and falling trip point from comparator.raw with NumPy."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# signoff may start us with a python3 that does not have the project installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aldlay.raw import RawError, read  # noqa: E402
from aldlay.runlog import RunLogError, printed, read_log, run_files  # noqa: E402

VECTORS = ("v(anode)", "v(cathode)", "v(out)", "i(vcathode)", "i(vanode)")
RELATIVE = 1e-4
FLOOR = {"peak_draw_a": 1e-9, "trip_v": 1e-6, "supply_ua": 1e-3, "trip_mv": 1e-3}  # A, V, uA, mV
SCALE = {"peak_draw_a": 1.0, "trip_v": 1.0, "supply_ua": 1e6, "trip_mv": 1e3}

# sweeps the bench must cover: (direction, lowest and highest anode from the cathode in V, largest step,
# and how near balance that step is held)
FINE_STEP = 0.1e-3
COARSE_STEP = 20e-3
BALANCE = 0.02
SWEEPS = (("up", -math.inf, 0.1, COARSE_STEP, math.inf), ("up", -BALANCE, BALANCE, FINE_STEP, BALANCE),
          ("down", -BALANCE, BALANCE, FINE_STEP, BALANCE), ("down", -math.inf, 0.1, COARSE_STEP, math.inf))
SLACK = 1e-9


class PostError(Exception):
    pass


def load(path):
    plots = read(path)
    if len(plots) != 4:
        raise PostError(f"{path}: expected 4 plots (coarse up, fine up, fine down, coarse down), found {len(plots)}")
    for plot in plots:
        for name in VECTORS:
            if not np.all(np.isfinite(plot.vector(name))):
                raise PostError(f"{path}: plot {plot.index} holds a value of {name} that is not finite")
    for plot, sweep in zip(plots, SWEEPS):
        covers(plot, *sweep)
    for plot, expected in ((plots[1], (0, 1)), (plots[2], (1, 0))):
        rises, falls = switchings(plot)
        if (rises, falls) != expected:
            raise PostError(f"{path}: v(out) rises {rises} and falls {falls} times through half of v(cathode) "
                            f"in plot {plot.index}, not {expected[0]} and {expected[1]}")
    return plots


def switchings(plot):
    """How often v(out) rises and falls through half of v(cathode)"""
    out, half = plot.vector("v(out)"), plot.vector("v(cathode)")[:-1] / 2
    return (int(np.sum((out[:-1] < half) & (half <= out[1:]))), int(np.sum((out[:-1] >= half) & (half > out[1:]))))


def covers(plot, direction, below, above, step, window):
    """Refuses a sweep that runs the wrong way, misses its span or steps too far"""
    anode, cathode = plot.vector("v(anode)"), plot.vector("v(cathode)")
    steps = np.diff(anode) if direction == "up" else -np.diff(anode)
    where = f"{plot.path}: plot {plot.index}"
    if len(anode) < 2 or np.any(steps <= 0):
        raise PostError(f"{where} does not sweep the anode {direction}")
    low = 0.0 if math.isinf(below) else cathode[0] + below
    if anode.min() > low + SLACK or anode.max() < cathode[0] + above - SLACK:
        raise PostError(f"{where} sweeps the anode over {anode.min():.6g} to {anode.max():.6g} V, "
                        f"not over {low:.6g} to {cathode[0] + above:.6g} V")

    # a step counts if it reaches into the window at all, so a jump from inside to far outside is caught
    lower, upper = np.minimum(anode[:-1], anode[1:]), np.maximum(anode[:-1], anode[1:])
    reaching = (lower <= cathode[0] + window + SLACK) & (upper >= cathode[0] - window - SLACK)
    if np.any(steps[reaching] > step + SLACK):
        near = f" within {window * 1e3:g} mV of balance" if math.isfinite(window) else ""
        raise PostError(f"{where} steps more than {step * 1e3:g} mV{near}")


def peak_draw(plots):
    """Largest current drawn by the comparator over every point, in A"""
    return max(float(np.max(-plot.vector("i(vcathode)") - plot.vector("i(vanode)"))) for plot in plots)


def falling_trip(plot):
    """Anode minus cathode where v(out) first rises through half of v(cathode), in V"""
    anode, cathode, out = (plot.vector(name) for name in ("v(anode)", "v(cathode)", "v(out)"))
    half = cathode[:-1] / 2
    crossings = np.flatnonzero((out[:-1] < half) & (half <= out[1:]))
    if not len(crossings):
        raise PostError(f"{plot.path}: v(out) never rises through half of v(cathode) in plot {plot.index}")
    # a second switching in one fine sweep means the state flipped where it should hold
    if switchings(plot) != (1, 0):
        raise PostError(f"{plot.path}: v(out) crosses half of v(cathode) more than once in plot {plot.index}")
    k = crossings[0]
    fraction = (half[k] - out[k]) / (out[k + 1] - out[k])
    return float(anode[k] + fraction * (anode[k + 1] - anode[k]) - cathode[k])


def gap(name, numpy_value, printed_value):
    """Difference in tolerances"""
    return abs(numpy_value - printed_value) / (RELATIVE * abs(numpy_value) + FLOOR[name])


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", type=Path, help="default $SIGNOFF_DIR/comparator.raw")
    parser.add_argument("--log", type=Path, help="default $SIGNOFF_DIR/run.log")
    return run_files(parser.parse_args(argv), {"raw": "comparator.raw", "log": "run.log"})


def main(argv=None):
    try:
        options = arguments(argv)
        text = read_log(options.log)
        deck = {name: printed(text, name) for name in FLOOR}

        plots = load(options.raw)
        numpy = {"peak_draw_a": peak_draw(plots), "trip_v": falling_trip(plots[2])}
        numpy.update(supply_ua=numpy["peak_draw_a"] * SCALE["supply_ua"], trip_mv=numpy["trip_v"] * SCALE["trip_mv"])
    except (PostError, RawError, RunLogError) as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1

    gaps = {name: gap(name, numpy[name], deck[name]) for name in FLOOR}
    for name in ("peak_draw_a", "trip_v"):
        print(f"numpy_{name} = {numpy[name]:.10e}")
    for name in FLOOR:
        print(f"gap_{name} = {gaps[name]:.6g}")
    print(f"meas_gap = {max(gaps.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
