#!/usr/bin/env python3
"""Comparator sizing: hand equations, ngspice runs of the sized netlist, and the chosen sizes.

Run from the repository root with PDK_ROOT set: `python3 sizing/comparator.py`. It writes
sizing/comparator.json (the chosen devices and figures, which cells/comparator.sch carries) and
sizing/comparator.md (the report).
"""

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
JSON_OUT = ROOT / "sizing/comparator.json"
REPORT_OUT = ROOT / "sizing/comparator.md"

SUPPLY = 2.0
TEMPERATURE = 27.0
CORNERS = ("tt", "ss", "ff")
SAMPLES = 40
THERMAL_VOLTAGE = 1.380649e-23 * (273.15 + TEMPERATURE) / 1.602176634e-19

# units
SINK_UNIT = (1.0, 10.0)        # NMOS W, L in um, for every sink and the bias diode
SOURCE_UNIT = (1.0, 10.0)      # PMOS W, L in um, for the PMOS bias and the current sources
STACK_UNIT = (0.3, 10.0)       # PMOS W, L of one device of the reference stack
STACK_DEVICES = 7
DIODE_UNITS = 8
PMOS_BIAS_SINK_UNITS = 4
PMOS_BIAS_DIODE_UNITS = 8
PAIR = (20.0, 1.0, 2)          # W, L, fingers of each input device
SWITCH = (0.5, 0.5)            # the inner devices of the starved inverter and the keeper
STARVE_PULLUP_UNITS = 16
STARVE_PULLDOWN_UNITS = 2
KEEPER_PULLUP_UNITS = 1
KEEPER_SOURCE_UNITS = KEEPER_PULLUP_UNITS * PMOS_BIAS_SINK_UNITS / PMOS_BIAS_DIODE_UNITS  # in sink units

# sense node capacitance by hand: the kit's PMOS oxide, a weak-inversion slope factor and the gate overlap
OXIDE_M = 6.945e-9
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12
SLOPE_FACTOR = 1.4
OVERLAP_M = 0.064e-6

# the gate load of MS that the comparator drives on its bench
SWITCH_LOAD = dict(width_um=400.0, length_um=1.0, fingers=40)

# choice
FALL_TARGET_MV = 5.0
FALL_WINDOW_MV = (4.5, 6.0)
RISE_OVER_FALL = 2.5


def hand_trips(anode_units, cathode_units, keeper_sink_units):
    """Falling and rising trip points in mV, anode minus cathode.

    Both input devices have their body at the cathode and are driven at their sources, so in weak
    inversion each one's current goes as exp(V_source / U_T) and not with the gate's slope factor.
    """
    fall = THERMAL_VOLTAGE * math.log((anode_units - KEEPER_SOURCE_UNITS) / cathode_units)
    rise = THERMAL_VOLTAGE * math.log((anode_units + keeper_sink_units) / cathode_units)
    return 1000 * fall, 1000 * rise


def agrees(simulated, hand, share=0.2):
    """A simulated figure of the hand figure's sign within share of it"""
    return simulated * hand > 0 and abs(simulated - hand) <= share * abs(hand)


def candidates():
    rows = []
    for cathode_units in range(4, 11):
        for anode_units in range(cathode_units + 1, cathode_units + 5):
            for keeper_units in range(1, 5):
                fall, rise = hand_trips(anode_units, cathode_units, keeper_units)
                rows.append(dict(cathode_units=cathode_units, anode_units=anode_units,
                                 keeper_sink_units=keeper_units, fall_mv=fall, rise_mv=rise,
                                 units=anode_units + cathode_units + keeper_units))
    return rows


def fits(row):
    return FALL_WINDOW_MV[0] <= row["fall_mv"] <= FALL_WINDOW_MV[1] and row["rise_mv"] >= RISE_OVER_FALL * row["fall_mv"]


def preference(row):
    """Nearest falling trip to the target, then the fewest units"""
    return round(abs(row["fall_mv"] - FALL_TARGET_MV), 1), row["units"]


def choose(rows):
    fitting = [row for row in rows if fits(row)]
    if not fitting:
        raise SystemExit("no sink ratio meets the trip window")
    return min(fitting, key=preference)


def devices(choice):
    """Every device of the comparator: name, model, drain, gate, source, body, W, L, fingers."""
    def unit(model, units, size):
        return dict(model=model, width_um=round(size[0] * units, 3), length_um=size[1], fingers=units)

    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    table = {}

    def add(name, terminals, size):
        drain, gate, source, body = terminals.split()
        table[name] = dict(drain=drain, gate=gate, source=source, body=body, **size)

    # reference
    for index in range(1, STACK_DEVICES + 1):
        upper = "cathode" if index == 1 else f"stack{index - 1}"
        lower = "nbias" if index == STACK_DEVICES else f"stack{index}"
        add(f"R{index}", f"{lower} VSS {upper} cathode", unit(pmos, 1, STACK_UNIT))
    add("DN", "nbias nbias VSS VSS", unit(nmos, DIODE_UNITS, SINK_UNIT))
    add("SP", "pbias nbias VSS VSS", unit(nmos, PMOS_BIAS_SINK_UNITS, SINK_UNIT))
    add("DP", "pbias pbias cathode cathode", unit(pmos, PMOS_BIAS_DIODE_UNITS, SOURCE_UNIT))

    # input stage
    pair = dict(model=pmos, width_um=PAIR[0], length_um=PAIR[1], fingers=PAIR[2])
    add("PA", "sense gate anode cathode", pair)
    add("PC", "gate gate cathode cathode", dict(pair))
    add("SA", "sense nbias VSS VSS", unit(nmos, choice["anode_units"], SINK_UNIT))
    add("SC", "gate nbias VSS VSS", unit(nmos, choice["cathode_units"], SINK_UNIT))

    # starved inverter and keeper
    switch_n = dict(model=nmos, width_um=SWITCH[0], length_um=SWITCH[1], fingers=1)
    switch_p = dict(model=pmos, width_um=SWITCH[0], length_um=SWITCH[1], fingers=1)
    add("IP", "starve_p pbias cathode cathode", unit(pmos, STARVE_PULLUP_UNITS, SOURCE_UNIT))
    add("IA", "decide sense starve_p cathode", switch_p)
    add("IB", "decide sense starve_n VSS", switch_n)
    add("IN", "starve_n nbias VSS VSS", unit(nmos, STARVE_PULLDOWN_UNITS, SINK_UNIT))
    add("KP", "keep_p pbias cathode cathode", unit(pmos, KEEPER_PULLUP_UNITS, SOURCE_UNIT))
    add("KA", "sense decide keep_p cathode", dict(switch_p))
    add("KB", "sense decide keep_n VSS", dict(switch_n))
    add("KN", "keep_n nbias VSS VSS", unit(nmos, choice["keeper_sink_units"], SINK_UNIT))

    # driver
    add("D1P", "drive decide cathode cathode", dict(model=pmos, width_um=1.0, length_um=0.5, fingers=1))
    add("D1N", "drive decide VSS VSS", dict(model=nmos, width_um=0.5, length_um=0.5, fingers=1))
    add("D2P", "out drive cathode cathode", dict(model=pmos, width_um=8.0, length_um=0.5, fingers=2))
    add("D2N", "out drive VSS VSS", dict(model=nmos, width_um=4.0, length_um=0.5, fingers=1))
    return table


def subcircuit(table):
    lines = [".subckt comparator anode cathode out VSS"]
    for name, device in table.items():
        lines.append(f"XM{name} {device['drain']} {device['gate']} {device['source']} {device['body']} "
                     f"{device['model']} w={device['width_um']:g}u l={device['length_um']:g}u "
                     f"ng={device['fingers']} m=1")
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"


# simulation

def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SystemExit(f"no ngspice setup of the kit at {path}")
    return path


def simulate(deck, folder):
    """Run one deck in its own folder on one thread and return name = number lines."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        values[name] = float(number)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


def header(corner, seed=None, extra=""):
    library = f"mos_{corner}_mismatch" if seed else f"mos_{corner}"
    seed_line = f".option seed={seed}\n" if seed else ""
    return (f"* comparator sizing run\n.lib cornerMOShv.lib {library}\n{seed_line}.temp {TEMPERATURE:g}\n"
            f".include comparator.spice\n{extra}")


SWEEP = """
x1 anode cathode out 0 comparator
xload cathode out cathode cathode sg13_hv_pmos w={load_w}u l={load_l}u ng={load_ng} m=1
vcathode cathode 0 {supply}
vanode anode 0 {supply}
.control
set num_threads=1
set numdgt=10
dc vanode 0 {top} 20m
let draw = -i(vcathode) - i(vanode)
let coarse = vecmax(draw)
dc vanode {low} {high} {step}
let draw = -i(vcathode) - i(vanode)
let fine_up = vecmax(draw)
meas dc rise_cross when v(out)={half} fall=1
dc vanode {high} {low} -{step}
let draw = -i(vcathode) - i(vanode)
let fine_down = vecmax(draw)
meas dc fall_cross when v(out)={half} rise=1
dc vanode {top} 0 -20m
let draw = -i(vcathode) - i(vanode)
let worst_draw = vecmax(draw)
if dc1.coarse gt worst_draw
  let worst_draw = dc1.coarse
end
if dc2.fine_up gt worst_draw
  let worst_draw = dc2.fine_up
end
if dc3.fine_down gt worst_draw
  let worst_draw = dc3.fine_down
end
let fall_mv = 1000 * (dc3.fall_cross - {supply})
let rise_mv = 1000 * (dc2.rise_cross - {supply})
let draw_ua = 1e6 * worst_draw
print fall_mv
print rise_mv
print draw_ua
.endc
.end
"""

DELAY = """
x1 anode cathode out 0 comparator
xload cathode out cathode cathode sg13_hv_pmos w={load_w}u l={load_l}u ng={load_ng} m=1
vcathode cathode 0 {supply}
vanode anode 0 pwl(0 {start} 3u {start} 6u {on_low} 10u {on_low} 10.001u {on_high} 20u {on_high} 21u {off_high} 30u {off_high} 30.001u {off_low} 40u {off_low})
.control
set num_threads=1
set numdgt=10
tran 10n 40u 0 20n
meas tran t_on when v(out)={half} fall=1 td=10u
meas tran t_off when v(out)={half} rise=1 td=30u
let delay_on_us = (t_on - 10.0005u) * 1e6
let delay_off_us = (t_off - 30.0005u) * 1e6
print delay_on_us
print delay_off_us
.endc
.end
"""

OPERATING_POINT = """
x1 anode cathode out 0 comparator
vcathode cathode 0 {supply}
vanode anode 0 {anode}
.control
set num_threads=1
set numdgt=10
op
{prints}
.endc
.end
"""

UNIT_PMOS = """
xunit drain 0 source source sg13_hv_pmos w={width}u l={length}u ng=1 m=1
vsource source 0 {supply}
vdrain drain 0 0.6
.control
set num_threads=1
set numdgt=10
dc vsource {low} {high} 0.5
let current = -i(vsource)
let low_current = current[0]
let high_current = current[1]
print low_current
print high_current
.endc
.end
"""


def sweep_deck(corner, seed=None, step=0.05e-3):
    supply = SUPPLY
    return header(corner, seed) + SWEEP.format(
        supply=supply, top=supply + 0.1, low=supply - 0.02, high=supply + 0.03, step=step,
        half=supply / 2, load_w=SWITCH_LOAD["width_um"], load_l=SWITCH_LOAD["length_um"],
        load_ng=SWITCH_LOAD["fingers"])


def delay_deck(corner, fall_mv, rise_mv):
    supply = SUPPLY
    return header(corner) + DELAY.format(
        supply=supply, half=supply / 2, start=supply - 0.05,
        on_low=supply + (rise_mv - 10) / 1000, on_high=supply + (rise_mv + 10) / 1000,
        off_high=supply + (fall_mv + 10) / 1000, off_low=supply + (fall_mv - 10) / 1000,
        load_w=SWITCH_LOAD["width_um"], load_l=SWITCH_LOAD["length_um"], load_ng=SWITCH_LOAD["fingers"])


def current_prints(table):
    lines = []
    for name, device in table.items():
        kind = device["model"]
        lines.append(f"let current_{name.lower()} = abs(@n.x1.xm{name.lower()}.n{kind}[ids])")
        lines.append(f"print current_{name.lower()}")
    return "\n".join(lines)


class Runner:
    def __init__(self, table, workers):
        self.folder = Path(tempfile.mkdtemp(prefix="comparator_sizing."))
        self.netlist = subcircuit(table)
        self.workers = workers
        self.count = 0

    def run(self, jobs):
        """Run (key, deck) pairs, one worker folder each, and return key -> values."""
        def one(job):
            index, (key, deck) = job
            folder = self.folder / f"run{self.count + index}"
            folder.mkdir(parents=True)
            (folder / "comparator.spice").write_text(self.netlist)
            return key, simulate(deck, folder)

        with ThreadPoolExecutor(self.workers) as pool:
            results = dict(pool.map(one, enumerate(jobs)))
        self.count += len(jobs)
        return results


def sense_discharge(choice, unit_current, overdrive=0.01):
    """Net current that pulls the sense node down 10 mV below the falling trip point."""
    return (choice["anode_units"] - KEEPER_SOURCE_UNITS) * unit_current * (1 - math.exp(-overdrive / THERMAL_VOLTAGE))


def sense_capacitance(table):
    """Capacitance on the sense node while PA is in triode, in F.

    Half of PA's channel hangs on its drain, and in weak inversion the gate sees it through the depletion
    capacitance, so only (1 - 1/n) of the oxide counts. The starved inverter's gates and the gate overlap
    of the anode-side sink add to it. Junctions are left out.
    """
    oxide = OXIDE_PERMITTIVITY / OXIDE_M
    area = lambda name: table[name]["width_um"] * table[name]["length_um"] * 1e-12
    channel = 0.5 * oxide * (1 - 1 / SLOPE_FACTOR) * area("PA")
    gates = oxide * (area("IA") + area("IB"))
    overlap = oxide * OVERLAP_M * table["SA"]["width_um"] * 1e-6
    return channel + gates + overlap


def bias_estimate(unit_low, unit_high, low, high):
    """Square-law estimate of the reference from a unit PMOS at two gate voltages.

    The stack of equal devices with one gate acts as one device of the summed length, and its
    source-gate voltage is the whole supply because the gates sit at VSS.
    """
    slope = (math.sqrt(unit_high) - math.sqrt(unit_low)) / (high - low)
    threshold = low - math.sqrt(unit_low) / slope
    return (slope * (SUPPLY - threshold)) ** 2 / STACK_DEVICES, threshold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    rows = candidates()
    choice = choose(rows)
    table = devices(choice)
    runner = Runner(table, args.workers)

    # nominal runs
    jobs = []
    for corner in CORNERS:
        jobs.append(((corner, "sweep"), sweep_deck(corner)))
        jobs.append(((corner, "op"), header(corner) + OPERATING_POINT.format(
            supply=SUPPLY, anode=SUPPLY - 0.05, prints=current_prints(table))))
        jobs.append(((corner, "unit"), header(corner) + UNIT_PMOS.format(
            width=STACK_UNIT[0], length=STACK_UNIT[1], supply=SUPPLY, low=1.5, high=2.0)))
    nominal = runner.run(jobs)
    delays = runner.run([((corner, "delay"), delay_deck(corner, nominal[corner, "sweep"]["fall_mv"],
                                                         nominal[corner, "sweep"]["rise_mv"]))
                         for corner in CORNERS])

    # mismatch
    samples = runner.run([((corner, seed), sweep_deck(corner, seed, step=0.1e-3))
                          for corner in CORNERS for seed in range(1, args.samples + 1)])

    figures = {}
    for corner in CORNERS:
        sweep = nominal[corner, "sweep"]
        currents = nominal[corner, "op"]
        unit = nominal[corner, "unit"]
        estimate, threshold = bias_estimate(unit["low_current"], unit["high_current"], 1.5, 2.0)
        falls = [samples[corner, seed]["fall_mv"] for seed in range(1, args.samples + 1)]
        draws = [samples[corner, seed]["draw_ua"] for seed in range(1, args.samples + 1)]
        mean, sigma = statistics.mean(falls), statistics.stdev(falls)
        unit_current = currents["current_dn"] / DIODE_UNITS
        sense_current = sense_discharge(choice, unit_current)
        delay_off = delays[corner, "delay"]["delay_off_us"]
        figures[corner] = dict(
            reference_na=1e9 * currents["current_dn"],
            reference_hand_na=1e9 * estimate,
            pmos_threshold_v=threshold,
            unit_current_na=1e9 * unit_current,
            sense_current_na=1e9 * sense_current,
            sense_capacitance_ff=1e15 * sense_current * delay_off * 1e-6 / abs(threshold),
            delay_off_hand_us=1e6 * sense_capacitance(table) * abs(threshold) / sense_current,
            fall_mv=sweep["fall_mv"], rise_mv=sweep["rise_mv"], draw_ua=sweep["draw_ua"],
            delay_on_us=delays[corner, "delay"]["delay_on_us"],
            delay_off_us=delay_off,
            sample_fall_mean_mv=mean, sample_fall_sigma_mv=sigma,
            sample_fall_mean_minus_3sigma_mv=mean - 3 * sigma,
            sample_fall_least_mv=min(falls), sample_draw_most_ua=max(draws),
            branch_na={name: 1e9 * currents[f"current_{name.lower()}"] for name in table})

    hand_fall, hand_rise = hand_trips(choice["anode_units"], choice["cathode_units"],
                                      choice["keeper_sink_units"])
    result = dict(
        generated_by="sizing/comparator.py",
        supply_v=SUPPLY, temperature_c=TEMPERATURE, samples=args.samples,
        choice=choice, hand=dict(fall_mv=hand_fall, rise_mv=hand_rise,
                                 thermal_voltage_mv=1000 * THERMAL_VOLTAGE),
        switch_load=SWITCH_LOAD, devices=table, corners=figures)
    JSON_OUT.write_text(json.dumps(result, indent=1) + "\n")
    REPORT_OUT.write_text(report(result, rows))
    shutil.rmtree(runner.folder)
    print(f"wrote {JSON_OUT.relative_to(ROOT)} and {REPORT_OUT.relative_to(ROOT)}")
    return 0


def report(result, rows):
    choice, hand, corners = result["choice"], result["hand"], result["corners"]
    lines = [
        "<!-- generated by sizing/comparator.py; edit the script, not this file -->",
        "# Comparator sizing",
        "",
        f"Supply {SUPPLY} V, {TEMPERATURE:g} C, schematic netlist of the script's own device table, "
        f"gate load of a {SWITCH_LOAD['width_um']:g}/{SWITCH_LOAD['length_um']:g} um MS "
        f"({SWITCH_LOAD['fingers']} fingers). Mismatch figures are {result['samples']} fixed-seed samples "
        "(seeds 1 and up) of a sweep with 0.1 mV steps; the nominal sweep uses 0.05 mV steps.",
        "",
        "## Sink ratio",
        "",
        "Hand trip points, anode minus cathode, with U_T = "
        f"{hand['thermal_voltage_mv']:.2f} mV. The falling trip is U_T ln((N_A - N_KP/2) / N_C) and the "
        "rising trip U_T ln((N_A + N_KN) / N_C), in sink units of the anode side (N_A), the cathode side "
        "(N_C) and the keeper (N_KN sinking, N_KP sourcing half a unit each). We aim the falling trip at "
        f"{FALL_TARGET_MV:g} mV within {FALL_WINDOW_MV[0]:g} to {FALL_WINDOW_MV[1]:g} mV and ask the rising "
        f"trip to be at least {RISE_OVER_FALL:g} times it, then take the fewest units.",
        "",
        "| N_C | N_A | N_KN | fall (mV) | rise (mV) | units |",
        "|---|---|---|---|---|---|",
    ]
    fitting = sorted((row for row in rows if fits(row)), key=preference)
    for row in fitting[:6]:
        mark = " (chosen)" if row == choice else ""
        lines.append(f"| {row['cathode_units']} | {row['anode_units']} | {row['keeper_sink_units']} | "
                     f"{row['fall_mv']:.2f} | {row['rise_mv']:.2f} | {row['units']}{mark} |")
    lines += [
        "",
        "## Figures",
        "",
        "The reference is a stack of equal PMOS with their gates at VSS, which acts as one device of the "
        "summed length with the whole supply as its source-gate voltage. Its square-law estimate takes the "
        "slope and threshold of one stack device at 1.5 and 2.0 V. The off delay is mostly the time that "
        "the sense node takes to fall by about one PMOS threshold, from near the anode to where the starved "
        "inverter turns, on the net current (N_A - N_KP/2) u (1 - exp(-10 mV / U_T)). The hand delay takes "
        f"{1e15 * sense_capacitance(result['devices']):.1f} fF on the sense node: half of PA's channel through "
        f"(1 - 1/n) of the oxide (n = {SLOPE_FACTOR:g}, {OXIDE_M * 1e9:g} nm), the starved inverter's gates and "
        "the overlap of the anode-side sink, without junctions. We also give the capacitance that the simulated "
        "delay implies, so that a change of bias can be scaled by hand. The on delay has no hand figure.",
        "",
        "| Figure | tt | ss | ff |",
        "|---|---|---|---|",
    ]
    def row(label, key, digits=2):
        return f"| {label} | " + " | ".join(f"{corners[c][key]:.{digits}f}" for c in CORNERS) + " |"
    lines += [
        row("reference current, simulated (nA)", "reference_na", 1),
        row("reference current, square law (nA)", "reference_hand_na", 1),
        row("unit current (nA)", "unit_current_na", 2),
        row("falling trip (mV)", "fall_mv"),
        f"| falling trip, hand (mV) | {hand['fall_mv']:.2f} | {hand['fall_mv']:.2f} | {hand['fall_mv']:.2f} |",
        row("rising trip (mV)", "rise_mv"),
        f"| rising trip, hand (mV) | {hand['rise_mv']:.2f} | {hand['rise_mv']:.2f} | {hand['rise_mv']:.2f} |",
        row("worst static current (uA)", "draw_ua", 3),
        row("delay on (us)", "delay_on_us", 3),
        row("delay off (us)", "delay_off_us", 3),
        row("sense node pull-down at 10 mV overdrive (nA)", "sense_current_na", 1),
        row("delay off, hand (us)", "delay_off_hand_us", 3),
        row("sense capacitance that the off delay implies (fF)", "sense_capacitance_ff", 0),
        row("falling trip, sample mean (mV)", "sample_fall_mean_mv"),
        row("falling trip, sample sigma (mV)", "sample_fall_sigma_mv"),
        row("falling trip, mean minus 3 sigma (mV)", "sample_fall_mean_minus_3sigma_mv"),
        row("falling trip, least sample (mV)", "sample_fall_least_mv"),
        row("worst static current, worst sample (uA)", "sample_draw_most_ua", 3),
        "",
        "## Branch currents at the typical corner (anode 50 mV below the cathode)",
        "",
        "| Device | W/L (um) | fingers | current (nA) |",
        "|---|---|---|---|",
    ]
    for name, device in result["devices"].items():
        lines.append(f"| {name} | {device['width_um']:g}/{device['length_um']:g} | {device['fingers']} | "
                     f"{corners['tt']['branch_na'][name]:.2f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
