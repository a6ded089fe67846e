"""Wiring capacitance of each net of an extracted netlist, and the total with each capacitor counted once.

    python -m aldlay.netcap NETLIST --cell NAME [--report REPORT.json]
"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .netlist import NetlistError, cell_cards, number

TOLERANCE = 0.02


@dataclass(frozen=True)
class Wiring:
    nets: dict  # fF on each net, a coupling capacitor on both of its nets
    total: float  # fF, each capacitor once
    capacitors: int


def read(path, cell):
    nets, total, count = {}, 0.0, 0
    for words in cell_cards(path, cell):
        if words[0][0].lower() == "c":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 3:
                raise NetlistError(f"{path}: capacitor {words[0]} has no value: {' '.join(words)!r}")
            first, second, value = positional[0], positional[1], number(positional[2]) * 1e15
            if value < 0:
                raise NetlistError(f"{path}: capacitor {words[0]} is negative: {positional[2]}")
            for net in {first, second}:
                nets[net] = nets.get(net, 0.0) + value
            total += value
            count += 1
    if not count:
        raise NetlistError(f"subcircuit {cell} in {path} holds no capacitor")
    return Wiring(nets, total, count)


def reported(path, cell):
    """signoff's wiring_fF of cell in a run's report.json"""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        return float(figures[f"{cell}.wiring_fF"])
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path} gives no figure {cell}.wiring_fF ({error})") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m aldlay.netcap", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--report", help="signoff's report.json of the run that made the netlist")
    options = parser.parse_args(arguments)
    try:
        wiring = read(options.netlist, options.cell)
        signoff = reported(options.report, options.cell) if options.report else None
    except NetlistError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 2

    for net, value in sorted(wiring.nets.items(), key=lambda item: (-item[1], item[0])):
        print(f"{net} = {value:.3f} fF")
    print(f"total = {wiring.total:.3f} fF in {wiring.capacitors} capacitors")
    if signoff is None:
        return 0
    gap = abs(wiring.total - signoff) / signoff if signoff > 0 else float("inf")
    verdict = "ok" if gap <= TOLERANCE else f"over {TOLERANCE:.0%}"
    print(f"signoff wiring_fF = {signoff:.3f} fF, {gap:.2%} apart: {verdict}")
    return 0 if gap <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
