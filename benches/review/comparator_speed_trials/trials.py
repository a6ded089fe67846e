#!/usr/bin/env python3
"""Speed trials of the comparator: changed device tables through the sizing script's decks and the 10 kHz rectifier decks."""

import argparse
import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SIZING = ROOT / "sizing/comparator.py"
TIMING = ROOT / "benches/review/rectifier_timing"
CORNER_DECKS = {"tt": "trial_10khz", "ss": "trial_10khz_ss", "ff": "trial_10khz_ff"}
PAIR_80_4 = (80.0, 4.0, 2)

# Each trial changes constants of the sizing script in its own copy of the module. The pairs keep the
# chosen pair's two fingers.
TRIALS = {
    "first_draft": dict(PAIR=PAIR_80_4, SWITCH=(1.0, 1.0), STARVE_PULLUP_UNITS=2, STARVE_PULLDOWN_UNITS=2),
    "pair_80_4": dict(PAIR=PAIR_80_4),
    "stack_5": dict(PAIR=PAIR_80_4, STACK_DEVICES=5),
    "pair_40_2": dict(PAIR=(40.0, 2.0, 2)),
    "chosen": {},
}
FIGURES = ("efficiency_pct", "drop_mv", "reverse_pct", "drift_mv", "gate_crossings")
STOPPED = "timestep too small"


class TrialError(RuntimeError):
    pass


def sizing_script(overrides):
    spec = importlib.util.spec_from_file_location("comparator_sizing_trial", SIZING)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, value in overrides.items():
        if not hasattr(module, name):
            raise TrialError(f"the sizing script has no {name}")
        setattr(module, name, value)
    return module


def printed(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise TrialError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def rectifier(module, table, corner, folder):
    """The 10 kHz deck of the timing run at corner with this device table. Returns its figures, or
    None where ngspice stopped on a too small timestep."""
    folder.mkdir(parents=True)
    deck = CORNER_DECKS[corner]
    shutil.copy(TIMING / f"{deck}.cir", folder / "deck.cir")
    shutil.copy(TIMING / "switches.inc", folder)
    shutil.copy(module.kit_spiceinit(), folder / ".spiceinit")
    (folder / "comparator.spice").write_text(module.subcircuit(table))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    return read_log(log, result.returncode, f"{deck} in {folder}")


def read_log(log, returncode, where):
    """The figures of a rectifier deck's log, or None where ngspice stopped on a too small timestep."""
    if STOPPED in log.lower():
        return None
    if returncode != 0 or re.search(r"error|aborted", log, re.IGNORECASE):
        raise TrialError(f"ngspice failed on {where}")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise TrialError(f"{where} printed {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise TrialError(f"{where} printed {name} = {found[0]}")
    return values


def trial(name, samples, folder):
    module = sizing_script(TRIALS[name])
    table = module.devices(module.choose(module.candidates()))
    runner = module.Runner(table, 1)
    runner.folder.rmdir()
    runner.folder = folder / name / "sizing"
    try:
        nominal = runner.run([(corner, module.sweep_deck(corner)) for corner in ("tt", "ff")])
        fall, rise, draw_tt = printed(nominal["tt"], ("fall_mv", "rise_mv", "draw_ua"), f"{name}, sweep at tt")
        draw_ff, = printed(nominal["ff"], ("draw_ua",), f"{name}, sweep at ff")
        delays = runner.run([("tt", module.delay_deck("tt", fall, rise))])
        off, on = printed(delays["tt"], ("delay_off_us", "delay_on_us"), f"{name}, delay at tt")
        mismatch = runner.run([(seed, module.sweep_deck("tt", seed, step=0.1e-3)) for seed in range(1, samples + 1)])
    except RuntimeError as error:
        raise TrialError(f"{name}: {error}") from None
    falls = [printed(mismatch[seed], ("fall_mv",), f"{name}, sample {seed}")[0] for seed in range(1, samples + 1)]
    mean, sigma = statistics.mean(falls), statistics.stdev(falls)
    reverse = {corner: rectifier(module, table, corner, folder / name / f"rectifier_{corner}") for corner in CORNER_DECKS}
    return dict(fall=fall, rise=rise, draw_tt=draw_tt, draw_ff=draw_ff, off=off, on=on, mean=mean, sigma=sigma,
                reverse=reverse, pair=f"{module.PAIR[0]:g}/{module.PAIR[1]:g}", stack=module.STACK_DEVICES)


def reverse_text(values):
    return "stopped" if values is None else f"{values['reverse_pct']:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a new folder for the runs, kept for their logs")
    parser.add_argument("names", nargs="*", default=list(TRIALS))
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in TRIALS]
    if unknown:
        print(f"trials: no trial {', '.join(unknown)}; the trials are {', '.join(TRIALS)}", file=sys.stderr)
        return 1
    if args.samples < 2:
        print("trials: a sigma needs at least 2 samples", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    if folder.exists():
        print(f"trials: {folder} exists already", file=sys.stderr)
        return 1

    rows = []
    for name in args.names:
        try:
            result = trial(name, args.samples, folder)
        except TrialError as error:
            print(f"trials: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {result}", flush=True)
        rows.append((name, result))

    print()
    print(f"| Trial | pair (um) | stack | fall, rise (mV) | delay off, on (us) | reverse_pct tt, ss, ff "
          f"| trip sigma, {args.samples} samples (mV) | mean minus 3 sigma (mV) | worst static current tt, ff (uA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, result in rows:
        reverse = ", ".join(reverse_text(result["reverse"][corner]) for corner in CORNER_DECKS)
        print(f"| {name} | {result['pair']} | {result['stack']} | {result['fall']:.2f}, {result['rise']:.2f} "
              f"| {result['off']:.3f}, {result['on']:.3f} | {reverse} | {result['sigma']:.2f} "
              f"| {result['mean'] - 3 * result['sigma']:.2f} | {result['draw_tt']:.3f}, {result['draw_ff']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
