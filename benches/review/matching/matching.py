#!/usr/bin/env python3
"""Pelgrom estimate of the pair offset and mirror error sigma, and its agreement with mismatch samples."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from aldlay import netlist

AGREEMENT = 1.5
MATCHED = ("MM1", "MM2")
FIGURES = {"pair": "offset_mv", "mirror": "error_pct"}
PARAMETERS = ("delvto", "factuo", "dw", "dl")


class MatchingError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchingError(f"cannot read {path}: {error}") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MatchingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MatchingError(f"{where}: {text!r} is not a finite number")
    return value


def read_mismatch(path, model):
    """One-sigma mismatch parameters of a model (sg13_hv_nmos or sg13_hv_pmos) from the kit's library."""
    prefix = "sg13g2_hv_" + model.removeprefix("sg13_hv_")
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for parameter in PARAMETERS:
        key = f"{prefix}_{parameter}_mm"
        if key not in found:
            raise MatchingError(f"{path} has no {key}")
        values[parameter] = number(found[key], f"{path}, {key}")
    return values


def read_printed(path, names):
    """The values that ngspice printed as 'name = value'."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            found[match[1]] = number(match[2], f"{path}, {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MatchingError(f"{path} does not print {', '.join(missing)}")
    return found


def read_samples(path):
    """{bench: [value, ...]} in seed order, from a CSV with the columns bench, figure, seed, value."""
    samples = {}
    try:
        rows = list(csv.reader(read_text(path).splitlines()))
    except csv.Error as error:
        raise MatchingError(f"{path}: {error}") from error
    if not rows or rows[0] != ["bench", "figure", "seed", "value"]:
        raise MatchingError(f"{path}: the header must be bench,figure,seed,value")
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise MatchingError(f"{path}, line {line}: expected 4 fields, found {len(row)}")
        bench, figure, seed, value = row
        if FIGURES.get(bench) != figure:
            raise MatchingError(f"{path}, line {line}: {bench}.{figure} is not a figure of this review")
        if not seed.isdigit():
            raise MatchingError(f"{path}, line {line}: seed {seed!r} is not a whole number")
        seeds = samples.setdefault(bench, {})
        if int(seed) in seeds:
            raise MatchingError(f"{path}, line {line}: seed {seed} of {bench} is there twice")
        seeds[int(seed)] = number(value, f"{path}, line {line}")
    return {bench: [seeds[seed] for seed in sorted(seeds)] for bench, seeds in samples.items()}


def summary(values):
    """Mean, sigma (n - 1), 3 sigma and the sample of greatest magnitude, sign kept."""
    if len(values) < 2:
        raise MatchingError(f"{len(values)} samples give no sigma")
    sigma = statistics.stdev(values)
    worst = max(values, key=abs)
    return dict(mean=statistics.mean(values), sigma=sigma, three_sigma=3 * sigma, worst=worst, count=len(values))


def device_sigmas(device, parameters):
    """Relative one-sigma spreads of one instance, as the kit applies them (threshold in V)."""
    width, length = device.values["w"], device.values["l"]
    area = device.values.get("m", 1.0) * width * length * 1e12
    return dict(
        delvto=parameters["delvto"] / math.sqrt(area),
        factuo=parameters["factuo"] / math.sqrt(area),
        dw=parameters["dw"] / width,
        dl=parameters["dl"] / length,
    )


def matched_devices(path, cell):
    devices = netlist.read_cell(path, cell)
    missing = [name for name in MATCHED if name not in devices]
    if missing:
        raise MatchingError(f"{cell} in {path} has no {', '.join(missing)}")
    return [devices[name] for name in MATCHED]


def pair_offset(devices, parameters, gm_id):
    """One-sigma input offset in mV, with each term's share: threshold directly, current terms over gm/Id."""
    terms = {name: 0.0 for name in PARAMETERS}
    for device in devices:
        for name, sigma in device_sigmas(device, parameters).items():
            terms[name] += (sigma if name == "delvto" else sigma / gm_id) ** 2
    return 1e3 * math.sqrt(sum(terms.values())), {name: 1e3 * math.sqrt(value) for name, value in terms.items()}


def mirror_error(devices, parameters, gm_id):
    """One-sigma output error in %, with each term's share: threshold times gm/Id, current terms directly."""
    terms = {name: 0.0 for name in PARAMETERS}
    for device in devices:
        for name, sigma in device_sigmas(device, parameters).items():
            terms[name] += (sigma * gm_id if name == "delvto" else sigma) ** 2
    return 1e2 * math.sqrt(sum(terms.values())), {name: 1e2 * math.sqrt(value) for name, value in terms.items()}


def agreement(estimate, simulated, limit=AGREEMENT):
    """Ratio of estimate to simulated sigma, which must lie within a factor of limit either way."""
    if estimate <= 0 or simulated <= 0:
        raise MatchingError(f"sigmas must be positive, got {estimate} and {simulated}")
    ratio = estimate / simulated
    return ratio, 1 / limit <= ratio <= limit


def estimate(arguments):
    printed = read_printed(arguments.operating_point, ("pair_gm_id", "mirror_gm_id"))
    samples = read_samples(arguments.samples)
    cases = (
        ("pair", "pair_nhv_cc", arguments.pair, pair_offset, printed["pair_gm_id"], "mV"),
        ("mirror", "mirror_phv", arguments.mirror, mirror_error, printed["mirror_gm_id"], "%"),
    )
    failed = []
    for bench, cell, path, model_sigma, gm_id, unit in cases:
        devices = matched_devices(path, cell)
        models = {device.model for device in devices}
        if len(models) != 1:
            raise MatchingError(f"{cell}: the matched devices are {', '.join(sorted(models))}")
        parameters = read_mismatch(arguments.mismatch, models.pop())
        sigma, terms = model_sigma(devices, parameters, gm_id)
        if bench not in samples:
            raise MatchingError(f"{arguments.samples} holds no {bench} samples")
        simulated = summary(samples[bench])
        ratio, agrees = agreement(sigma, simulated["sigma"])

        print(f"{bench}.{FIGURES[bench]} ({cell}, W {devices[0].width:g} um, L {devices[0].length:g} um, gm/Id {gm_id:.3f} /V)")
        print("  estimate sigma " + ", ".join(f"{name} {value:.4f}" for name, value in terms.items())
              + f", together {sigma:.4f} {unit}, 3 sigma {3 * sigma:.3f} {unit}")
        print(f"  {simulated['count']} samples: mean {simulated['mean']:.4f}, sigma {simulated['sigma']:.4f}, "
              f"3 sigma {simulated['three_sigma']:.3f}, worst {simulated['worst']:.4f} {unit}")
        print(f"  estimate over simulated sigma {ratio:.3f} ({'within' if agrees else 'outside'} a factor of {AGREEMENT})")
        if not agrees:
            failed.append(bench)
    if failed:
        raise MatchingError(f"the estimate misses the samples by more than a factor of {AGREEMENT}: {', '.join(failed)}")


def collect(arguments):
    """Print the sample figures of a signoff sim output folder as CSV rows."""
    figure = FIGURES[arguments.bench]
    folders = sorted(Path(arguments.folder).glob("*_sample_*"))
    if not folders:
        raise MatchingError(f"{arguments.folder} holds no sample runs")
    rows = []
    for folder in folders:
        seed = re.search(r"^\.option\s+seed=(\d+)", read_text(folder / "run.sp"), re.MULTILINE)
        if not seed:
            raise MatchingError(f"{folder / 'run.sp'} sets no seed")
        value = read_printed(folder / "run.log", (figure,))[figure]
        rows.append((int(seed[1]), value))
    writer = csv.writer(sys.stdout, lineterminator="\n")
    if arguments.header:
        writer.writerow(["bench", "figure", "seed", "value"])
    for seed, value in sorted(rows):
        writer.writerow([arguments.bench, figure, seed, repr(value)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("estimate")
    run.add_argument("--operating-point", required=True, help="ngspice log of op.cir")
    run.add_argument("--mismatch", required=True, help="the kit's HV MOS mismatch parameters")
    run.add_argument("--pair", required=True, help="LVS netlist of pair_nhv_cc")
    run.add_argument("--mirror", required=True, help="LVS netlist of mirror_phv")
    run.add_argument("--samples", required=True, help="CSV of recorded sample figures")
    gather = commands.add_parser("collect")
    gather.add_argument("folder", help="signoff sim output of one bench, for example build/signoff/primitives.sim.pair/spec/pair")
    gather.add_argument("bench", choices=sorted(FIGURES))
    gather.add_argument("--header", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "estimate":
            estimate(arguments)
        else:
            collect(arguments)
    except (MatchingError, netlist.NetlistError) as error:
        sys.exit(f"matching: {error}")


if __name__ == "__main__":
    main()
