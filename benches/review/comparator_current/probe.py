#!/usr/bin/env python3
"""Static supply current of a simple comparator across the anode sweep."""

import pathlib
import subprocess
import sys

import numpy

SUPPLY = 2.0
LIMIT = 1.0e-6
CORNERS = ("tt", "ss", "ff")
INVERTERS = {
    "small": dict(nwidth="1u", nlength="1u", pwidth="2u", plength="1u"),
    "large": dict(nwidth="4u", nlength="0.5u", pwidth="8u", plength="0.5u"),
}

HEADER = """\
* comparator {stage} input, {inverter} inverter, mos_{corner}

.lib cornerMOShv.lib mos_{corner}
.param supply={supply} bias=0.5u
.temp 27

vdd vdd 0 {{supply}}
vcathode cathode 0 {{supply}}
vanode anode 0 0
"""

DIFFERENTIAL = """
* input pair
XM1 mirror anode tail 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 stage cathode tail 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XM3 mirror mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XM4 stage mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
itail tail 0 {bias}
"""

# The ideal source sits between the two diodes so that each input device
# carries 0.5 uA and no bias current is drawn from the vdd pin.
COMMON_GATE = """
* common-gate input
XM1 stage gate anode anode sg13_hv_pmos w=2u l=1u ng=1 m=1
XM2 gate gate cathode cathode sg13_hv_pmos w=2u l=1u ng=1 m=1
ibias gate sink {bias}
XM3 sink sink 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XM4 stage sink 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
"""

OUTPUT = """
* output inverter
XM5 out stage 0 0 sg13_hv_nmos w={nwidth} l={nlength} ng=1 m=1
XM6 out stage vdd vdd sg13_hv_pmos w={pwidth} l={plength} ng=1 m=1
"""

# The zoom sweep is centred on the peak of the 0.1 mV sweep, found with a
# mask because ngspice measures do not return the location of a maximum.
CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

dc vanode 0 {top} 0.1m
let supply_current = -i(vdd)
let cathode_current = -i(vcathode)
let storage_current = supply_current + cathode_current
wrdata {name}_sweep.txt supply_current cathode_current storage_current v(stage) v(out)
let peak = vecmax(storage_current)
let mask = storage_current ge peak
let centre = vecmax(mask * v(anode))
let low = centre - 1m
let high = centre + 1m

dc vanode $&low $&high 1u
let supply_current = -i(vdd)
let cathode_current = -i(vcathode)
let storage_current = supply_current + cathode_current
wrdata {name}_zoom.txt supply_current cathode_current storage_current v(stage) v(out)
.endc

.end
"""


def write_deck(folder, stage, inverter, corner):
    name = f"{stage}_{inverter}_{corner}"
    text = HEADER.format(stage=stage, inverter=inverter, corner=corner, supply=SUPPLY)
    text += DIFFERENTIAL if stage == "differential" else COMMON_GATE
    text += OUTPUT.format(**INVERTERS[inverter])
    text += CONTROL.format(name=name, top=SUPPLY + 0.1)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    return name, deck


def load(path):
    return numpy.loadtxt(path, skiprows=1)


def sample(data, anode, column):
    return data[numpy.argmin(abs(data[:, 0] - anode)), column]


def run(folder, stage, inverter, corner):
    name, deck = write_deck(folder, stage, inverter, corner)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = (result.stdout + result.stderr).lower()
    failed = result.returncode != 0 or "no convergence" in log or "error" in log
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if failed:
        return dict(name=name, failed=True)

    sweep = load(folder / f"{name}_sweep.txt")
    zoom = load(folder / f"{name}_zoom.txt")
    both = numpy.vstack([sweep, zoom])
    trip = zoom[numpy.argmin(abs(zoom[:, 5] - SUPPLY / 2)), 0]
    supply_peak = both[numpy.argmax(both[:, 1])]
    storage_peak = both[numpy.argmax(both[:, 3])]
    coarse_peak = sweep[:, 1].max()
    return dict(
        name=name, failed=False, trip=trip,
        bench_storage=max(sample(sweep, anode, 3) for anode in (0.0, SUPPLY - 0.1, SUPPLY + 0.1)),
        at_zero=sample(sweep, 0.0, 1),
        at_below=sample(sweep, SUPPLY - 0.1, 1),
        at_above=sample(sweep, SUPPLY + 0.1, 1),
        supply_peak=supply_peak[1], supply_anode=supply_peak[0],
        coarse_peak=coarse_peak,
        cathode_peak=both[:, 2].max(),
        storage_peak=storage_peak[3], storage_anode=storage_peak[0],
    )


def micro(value):
    return f"{round(value * 1e6, 3) + 0.0:.3f}"


def main():
    folder = pathlib.Path(sys.argv[1])
    rows = [run(folder, stage, inverter, corner)
            for stage in ("differential", "common_gate")
            for inverter in INVERTERS
            for corner in CORNERS]

    print("Supply pin (uA)\n")
    print("| deck | 0 V | VDD-0.1 | VDD+0.1 | sweep max | at anode (V) | 0.1 mV grid max | trip (V) |")
    print("|---" * 8 + "|")
    for row in rows:
        if row["failed"]:
            print(f"| {row['name']}.cir | failed, see log |")
            continue
        print(f"| {row['name']}.cir | {micro(row['at_zero'])} | {micro(row['at_below'])} "
              f"| {micro(row['at_above'])} | {micro(row['supply_peak'])} "
              f"| {row['supply_anode']:.6f} | {micro(row['coarse_peak'])} | {row['trip']:.6f} |")

    print("\nSupply pin plus cathode pin (uA)\n")
    print("| deck | cathode max | bench max | sweep max | at anode (V) | over limit |")
    print("|---" * 6 + "|")
    for row in rows:
        if row["failed"]:
            continue
        verdict = "yes" if row["storage_peak"] > LIMIT else "no"
        print(f"| {row['name']}.cir | {micro(row['cathode_peak'])} | {micro(row['bench_storage'])} "
              f"| {micro(row['storage_peak'])} | {row['storage_anode']:.6f} | {verdict} |")

    failed = [row["name"] for row in rows if row["failed"]]
    if failed:
        sys.exit(f"ngspice failed for {', '.join(failed)}")


if __name__ == "__main__":
    main()
