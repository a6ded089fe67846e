#!/usr/bin/env python3
"""Layout variants of the comparator and capacitor filters on their extracted netlists, for the delay trials."""

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

from aldlay import draw

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "layout/comparator.py"

# Each variant changes module constants of the layout script in its own copy of the module.
VARIANTS = {
    "built": {},
    "lines_2um": dict(SINK_LINE_SPACE=2.0),
    "lines_adjacent": dict(SINK_LINES=("DA", "DB", "S"), SINK_LINE_SPACE=None),
    "driver_far": dict(
        NMOS=[["DN", "IB", "KB", "IN", "KN", "SP", "D1N", "D2N"], ["sinks"]],
        PMOS=[["stack", "KP", "IA", "KA", "pair", "DP", "D1P", "D2P"], ["IP1", "IP2"]]),
}
NETS = ("sense", "decide", "gate")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class TrialError(ValueError):
    pass


def layout_script(overrides):
    spec = importlib.util.spec_from_file_location("comparator_layout_trial", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, value in overrides.items():
        if not hasattr(module, name):
            raise TrialError(f"the layout script has no {name}")
        setattr(module, name, value)
    return module


def draw_variants(netlist_path, folder, names):
    for name in names:
        if name not in VARIANTS:
            raise TrialError(f"no variant {name}; the variants are {', '.join(VARIANTS)}")
        module = layout_script(VARIANTS[name])
        layout, placed, routed, _ = module.build(netlist_path)
        draw.write(layout, Path(folder) / name / "comparator.gds")
        lengths = ", ".join(f"{net} {routed[net] / 1000:.1f} um" for net in NETS)
        line = placed["sinks"].box("DA")[1]
        print(f"{name}: routed {lengths}, the sink row's sense line {(line[2] - line[0]) / 1000:.1f} um")


def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise TrialError(f"{where}: {text!r} is not a capacitance")
    scale = 1.0
    if match[2]:
        suffix = match[2].lower()
        if suffix.startswith("meg") or suffix[0] not in SUFFIXES:
            raise TrialError(f"{where}: {text!r} has an unknown scale")
        scale = SUFFIXES[suffix[0]]
    number = float(match[1]) * scale
    if not math.isfinite(number) or number < 0:
        raise TrialError(f"{where}: {text!r} is not a capacitance")
    return number


def read_capacitors(text, cell="comparator"):
    """Line index, the two nets and the value (F) of every capacitor of the subcircuit cell."""
    inside, seen, capacitors = False, False, []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise TrialError(f"line {index + 1}: capacitor {words[0]} has no value")
            capacitors.append((index, words[1], words[2], value(words[3], f"line {index + 1}")))
    if not seen:
        raise TrialError(f"no subcircuit {cell}")
    return capacitors


def nets_of(text):
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xcmr":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def chosen(capacitors, net, other=None):
    if other is None:
        return [entry for entry in capacitors if net in entry[1:3]]
    return [entry for entry in capacitors if {entry[1], entry[2]} == {net, other}]


def check_nets(text, *nets):
    known = nets_of(text)
    for net in nets:
        if net is not None and net not in known:
            raise TrialError(f"the netlist has no net {net}")


def capacitance(text, net, other=None):
    """Summed capacitance (F) on net, or between net and other."""
    check_nets(text, net, other)
    return sum(entry[3] for entry in chosen(read_capacitors(text), net, other))


def without(text, net, other=None):
    """The netlist without the capacitors on net (or between net and other), and their sum (F)."""
    check_nets(text, net, other)
    dropped = chosen(read_capacitors(text), net, other)
    if not dropped:
        between = f"between {net} and {other}" if other else f"on {net}"
        raise TrialError(f"no capacitor {between}")
    lines = set(entry[0] for entry in dropped)
    kept = [line for index, line in enumerate(text.splitlines()) if index not in lines]
    return "\n".join(kept) + "\n", sum(entry[3] for entry in dropped)


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrialError(f"cannot read {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    layouts = commands.add_parser("layouts", help="draw variants into FOLDER/NAME/comparator.gds")
    layouts.add_argument("netlist")
    layouts.add_argument("folder")
    layouts.add_argument("names", nargs="*", default=list(VARIANTS))
    drop = commands.add_parser("drop", help="write NETLIST without the capacitors on NET (or NET to OTHER)")
    drop.add_argument("netlist")
    drop.add_argument("out")
    drop.add_argument("net")
    drop.add_argument("other", nargs="?")
    total = commands.add_parser("sum", help="print the capacitance on NET (or NET to OTHER) in fF")
    total.add_argument("netlist")
    total.add_argument("net")
    total.add_argument("other", nargs="?")
    args = parser.parse_args(argv)

    try:
        if args.command == "layouts":
            draw_variants(args.netlist, args.folder, args.names)
        elif args.command == "drop":
            text, dropped = without(read(args.netlist), args.net, args.other)
            Path(args.out).write_text(text)
            print(f"dropped_ff = {dropped * 1e15:.2f}")
        else:
            print(f"capacitance_ff = {capacitance(read(args.netlist), args.net, args.other) * 1e15:.2f}")
    except TrialError as error:
        print(f"trials: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
