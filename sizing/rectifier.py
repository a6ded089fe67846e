#!/usr/bin/env python3
"""Rectifier sizing: hand equations, ngspice runs of the schematic with the real comparator, and the chosen sizes.

Run from the repository root with PDK_ROOT set, after `make build/netlist/comparator.spice`:
`python3 sizing/rectifier.py`. It writes sizing/rectifier.json (the chosen devices, start values and
currents, which the schematics and benches carry) and sizing/rectifier.md (the report).
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from aldlay import draw, switch, tech

ROOT = Path(__file__).resolve().parent.parent
JSON_OUT = ROOT / "sizing/rectifier.json"
REPORT_OUT = ROOT / "sizing/rectifier.md"
COMPARATOR_NETLIST = ROOT / "build/netlist/comparator.spice"
COMPARATOR_SIZING = ROOT / "sizing/comparator.json"

# the sine bench of the architecture
FREQUENCY = 100.0
STORAGE_F = 5e-6
LOAD_OHM = 20e3
AMPLITUDES = (2.0, 3.0)
CORNERS = ("tt", "ss", "ff")
ROOM_C = 27.0
HOT_C = 85.0

# choice
TARGET_DROP_MV = 135.0
AREA_REACH_UM2 = 15000.0
TIGHT_DROP_MV = 60.0
HAND_SHARE = 0.2

# arrays of 10 um fingers; the estimate draws each array near square with its buses for BUS_MA
FINGER_UM = 10.0
LENGTHS_UM = (0.5, 1.0, 2.0)
FIRST_PMOS_FINGERS = (*range(4, 40, 2), *range(40, 121, 10))
FIRST_NMOS_FINGERS = (*range(4, 30, 2), *range(30, 61, 5))
SWITCH_FINGERS = FIRST_PMOS_FINGERS
# the front is simulated only where the hand drop at ss and 85 C lies this close to the target
WINDOW_MV = 30.0
BUS_MA = 5.0
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# the transient runs: periods a round, rounds at most, and the step
ROUND_PERIODS = 3
ROUNDS = 4
SETTLED_SHARE = 0.0125e-2
STEPS_PER_PERIOD = 1000
PRINT_STEPS_PER_PERIOD = 10000
COLD_PERIODS = 10

# A cold start has no comparator supply at first, so its peak is set by the path and the storage capacitor.
# Of the trial sets only a 1 pF shunt ran every cold start.
COLD_OPTIONS = "method=gear reltol=1e-4 rshunt=1e12 cshunt=1p"

# A floats whenever every switch is off, and gear integration keeps it from ringing there
# With a 10 fF shunt some runs stop with a timestep too small as MS turns on; --option-trial shows which
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12 cshunt=100f"
FINE_SHUNT = "method=gear reltol=1e-4 rshunt=1e12 cshunt=10f"

# the switch_width fault, reported only
FAULT_CUT = 20

# gate capacitance by hand: the kit's thick oxide and gate overlap
OXIDE_M = 6.945e-9
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12
OVERLAP_M = 0.064e-6

DEVICE_NETS = {
    "MP1": ("first_stage", PMOS, "A", "IN2", "IN1", "A"),
    "MP2": ("first_stage", PMOS, "A", "IN1", "IN2", "A"),
    "MN1": ("first_stage", NMOS, "IN1", "IN2", "VSS", "VSS"),
    "MN2": ("first_stage", NMOS, "IN2", "IN1", "VSS", "VSS"),
    "MS": ("active_diode", PMOS, "VOUT", "gate", "A", "VOUT"),
}
SIMULATOR_NODES = {"A": "a", "IN1": "in1", "IN2": "in2", "VSS": "0", "VOUT": "vout", "gate": "gate"}


# sizes

def point(first_pmos, first_nmos, switch):
    """A candidate: (fingers, length) of the first-stage PMOS, the first-stage NMOS and MS"""
    return dict(first_pmos=first_pmos, first_nmos=first_nmos, switch=switch)


def label(candidate):
    size = lambda part: f"{candidate[part][0] * FINGER_UM:g}/{candidate[part][1]:g}"
    return f"MP {size('first_pmos')}, MN {size('first_nmos')}, MS {size('switch')}"


def devices(candidate):
    """Every large device: cell, model, nets, W, L and fingers"""
    part = {"MP1": "first_pmos", "MP2": "first_pmos", "MN1": "first_nmos", "MN2": "first_nmos", "MS": "switch"}
    table = {}
    for name, (cell, model, drain, gate, source, body) in DEVICE_NETS.items():
        fingers, length = candidate[part[name]]
        table[name] = dict(cell=cell, model=model, drain=drain, gate=gate, source=source, body=body,
                           width_um=round(fingers * FINGER_UM, 3), length_um=length, fingers=fingers)
    return table


_areas = {}


def array_area(model, fingers, length):
    """Bounding box in um2 of the array that aldlay draws, in the row count nearest to square"""
    key = model, fingers, length
    if key not in _areas:
        best = None
        for rows in (count for count in range(1, 9) if fingers % count == 0):
            layout = draw.new_layout()
            cell = layout.create_cell("estimate")
            try:
                switch.draw_switch(cell, model, fingers * FINGER_UM, length, FINGER_UM, rows,
                                   peak_current=BUS_MA, labels=False)
            except ValueError:
                continue
            box = cell.dbbox()
            shape = max(box.width(), box.height()) / min(box.width(), box.height())
            if best is None or shape < best[0]:
                best = (shape, box.width() * box.height())
        # an array whose straps cannot carry the bus current is left out of the front
        _areas[key] = math.inf if best is None else best[1]
    return _areas[key]


def area(candidate):
    return (2 * array_area(PMOS, *candidate["first_pmos"]) + 2 * array_area(NMOS, *candidate["first_nmos"])
            + array_area(PMOS, *candidate["switch"]))


# hand equations

class Resistance:
    """On-resistance of a 10 um unit against |VGS|, per model and length, from one DC sweep"""

    def __init__(self, gate_v, units):
        self.gate_v = numpy.asarray(gate_v)
        self.units = {key: numpy.asarray(value) for key, value in units.items()}

    def ohm(self, model, fingers, length, gate_v):
        unit = numpy.interp(gate_v, self.gate_v, self.units[model, length])
        return unit / fingers

    def path(self, candidate, gate_v):
        return (self.ohm(PMOS, *candidate["first_pmos"], gate_v) + self.ohm(NMOS, *candidate["first_nmos"], gate_v)
                + self.ohm(PMOS, *candidate["switch"], gate_v))


def gate_capacitance(width_um, length_um):
    oxide = OXIDE_PERMITTIVITY / OXIDE_M
    return oxide * width_um * length_um * 1e-12 + 2 * oxide * OVERLAP_M * width_um * 1e-6


def hand_run(amplitude, first_ohm, switch_ohm, comparator, start, periods=40, steps=4000):
    """The settled sine bench by hand, with the first stage and MS as resistors that follow their gate drive.

    The higher input drives the path, so the first stage's gates see the input difference and MS's gate
    sees the output. MS closes a delay after A rises above VOUT by the rising trip and opens a delay after
    its own drop falls under the falling trip, so the current can reverse during the off delay. The
    comparator and MS's gate draw from VOUT. first_ohm and switch_ohm take a gate drive in V.
    """
    period = 1 / FREQUENCY
    dt = period / steps
    phase = 2 * math.pi * FREQUENCY * dt * numpy.arange(steps)
    source = amplitude * numpy.abs(numpy.sin(phase))
    first = first_ohm(source)
    rise, fall = comparator["rise_mv"] / 1000, comparator["fall_mv"] / 1000
    on_delay, off_delay = comparator["delay_on_us"] * 1e-6, comparator["delay_off_us"] * 1e-6
    supply = comparator["draw_ua"] * 1e-6
    gate_charge = gate_capacitance(*comparator["switch"])

    vout = start
    history = []
    first_list = first.tolist()
    source_list = source.tolist()
    for _ in range(periods):
        # MS's gate drive is the output, which moves by its ripple only, so its resistance is held a period
        switch = switch_ohm(vout)
        volts, current = [0.0] * steps, [0.0] * steps
        closed, pending = False, None
        for index in range(steps):
            now = index * dt
            resistance = first_list[index] + switch
            flow = (source_list[index] - vout) / resistance
            wanted = flow * switch >= fall if closed else source_list[index] - vout > rise
            if wanted == closed:
                pending = None
            else:
                pending = now if pending is None else pending
                if now - pending >= (on_delay if wanted else off_delay):
                    closed, pending = wanted, None
                    if not closed:
                        vout -= gate_charge * vout / STORAGE_F
            load = vout / LOAD_OHM + supply
            if closed:
                current[index] = flow
                # implicit in the path current, so a small resistance stays stable
                vout = (vout + dt / STORAGE_F * (source_list[index] / resistance - load)) / (1 + dt / (STORAGE_F * resistance))
            else:
                vout -= dt / STORAGE_F * load
            volts[index] = vout
        history.append((numpy.array(volts), numpy.array(current), switch))
        if len(history) > 2 and abs(history[-1][0].mean() - history[-2][0].mean()) < 1e-7:
            break
    volts, current, switch = history[-1]
    resistance = first + switch
    closed = current != 0
    energy_out = numpy.sum(volts ** 2 / LOAD_OHM) * dt
    energy_in = numpy.sum(source * current) * dt
    return dict(
        vout_mean=float(volts.mean()), vout_end=float(volts[-1]),
        drop_mv=1000 * (amplitude - float(volts.mean())),
        ripple_mv=1000 * float(volts.max() - volts.min()),
        window_us=1e6 * float(closed.sum()) * dt / 2,
        efficiency_pct=100 * energy_out / energy_in,
        conduction_uw=1e6 * float(numpy.sum(current ** 2 * resistance)) * dt * FREQUENCY,
        rms_ma=1000 * math.sqrt(float(numpy.sum(current ** 2)) * dt / period),
        peak_ma=1000 * float(current.max()),
        reverse_pct=100 * float(-current[current < 0].sum() / current[current > 0].sum()),
        output_uw=1e6 * energy_out * FREQUENCY)


def agrees(simulated, hand, share=HAND_SHARE):
    """A simulated figure of the hand figure's sign within share of it"""
    return simulated * hand > 0 and abs(simulated - hand) <= share * abs(hand)


# simulation

def comparator_subcircuit():
    """The comparator's schematic netlist, whose kit devices ngspice calls as subcircuits"""
    if not COMPARATOR_NETLIST.is_file():
        raise SystemExit(f"no {COMPARATOR_NETLIST.relative_to(ROOT)}: run make build/netlist/comparator.spice first")
    text = re.sub(r"^[Mm]", "XM", COMPARATOR_NETLIST.read_text(), flags=re.M)
    if not re.search(r"^XM", text, re.M):
        raise SystemExit(f"no devices in {COMPARATOR_NETLIST}")
    return text


def simulate(deck, folder, names):
    """Run one deck in its own folder on one thread and return the printed figures that names lists"""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.spiceinit(), folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - start
    values = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    failed = result.returncode != 0 or re.search(r"timestep too small|error", result.stdout + result.stderr, re.I)
    missing = [name for name in names if name not in values]
    if failed or missing:
        raise RuntimeError(f"ngspice failed in {folder} (missing {missing}): {result.stdout[-1500:]}{result.stderr[-1500:]}")
    values["seconds"] = seconds
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", result.stdout, re.M)
    if points:
        values["timepoints"] = int(points.group(1))
    return values


UNIT_SWEEP = """\
* rectifier sizing, on-resistance of 10 um units
.lib cornerMOShv.lib mos_{corner}
.temp {temperature:g}
vgate gate 0 0
{units}
.control
set num_threads=1
set numdgt=8
dc vgate 0 3.3 0.05
{prints}
.endc
.end
"""


def unit_deck(corner, temperature):
    units, prints = [], []
    for index, length in enumerate(LENGTHS_UM):
        units.append(f"xn{index} nd{index} gate 0 0 {NMOS} w={FINGER_UM:g}u l={length:g}u ng=1 m=1")
        units.append(f"vn{index} nd{index} 0 50m")
        # the PMOS source sits 50 mV over its drain and its gate at -VGS
        units.append(f"xp{index} 0 pg pd{index} pd{index} {PMOS} w={FINGER_UM:g}u l={length:g}u ng=1 m=1")
        units.append(f"vp{index} pd{index} 0 50m")
        prints.append(f"let nmos_{index} = -0.05/i(vn{index})")
        prints.append(f"let pmos_{index} = -0.05/i(vp{index})")
        prints.append(f"wrdata nmos_{index}.txt nmos_{index}")
        prints.append(f"wrdata pmos_{index}.txt pmos_{index}")
    units.append("epg pg pd0 gate 0 -1")
    return UNIT_SWEEP.format(corner=corner, temperature=temperature, units="\n".join(units), prints="\n".join(prints))


def read_vector(path):
    """The gate voltages and values that wrdata wrote"""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        raise RuntimeError(f"no sweep of two columns in {path}")
    return [float(gate) for gate, _ in rows], [float(value) for _, value in rows]


TRANSIENT = """\
* rectifier sizing run, {title}
.lib cornerMOShv.lib mos_{corner}
.temp {temperature:g}

.option {options}

.include comparator.spice
{devices}
xcomparator a vout gate 0 comparator

* antiphase half-amplitude sources, their midpoint held by 1 Gohm
vin1 in1 mid sin(0 {half} {frequency:g} 0 0 {phase:g})
vin2 in2 mid sin(0 -{half} {frequency:g} 0 0 {phase:g})
rmid mid 0 1G

* load behind the pin current probe
vpin vout load 0
cload load 0 {storage:g}
rload load 0 {load:g}
.ic v(vout)={start:.6f} v(load)={start:.6f}

.control
set num_threads=1
set numdgt=10
save v(in1) v(in2) v(mid) v(vout) v(gate) i(vin1) i(vin2) i(vpin) {probes}
tran {print_step:.4g} {stop:.6g} 0 {step:.4g}
rusage everything
let period = {period:.6g}
let t_end = {stop:.6g}
let t_last = t_end - period
let t_prev = t_last - period

let p_in = -(v(in1) - v(mid))*i(vin1) - (v(in2) - v(mid))*i(vin2)
let p_out = v(vout)*i(vpin)
let forward_rate = abs(i(vin1))*(p_in gt 0)
let reverse_rate = abs(i(vin1))*(p_in lt 0)
let closed = v(gate) lt v(vout)/2
meas tran energy_out integ p_out from=$&t_last to=$&t_end
meas tran energy_in integ p_in from=$&t_last to=$&t_end
meas tran charge_forward integ forward_rate from=$&t_last to=$&t_end
meas tran charge_reverse integ reverse_rate from=$&t_last to=$&t_end
meas tran area_prev integ v(vout) from=$&t_prev to=$&t_last
meas tran area_last integ v(vout) from=$&t_last to=$&t_end
meas tran closed_time integ closed from=$&t_last to=$&t_end
{ends}
{currents}
let vout_prev = area_prev/period
let vout_last = area_last/period
let efficiency_pct = 100*energy_out/energy_in
let drop_mv = 1000*({amplitude:g} - vout_last)
let reverse_pct = 100*charge_reverse/charge_forward
let drift_pct = 100*abs(vout_last - vout_prev)/{amplitude:g}
let window_us = 1e6*closed_time/2
print efficiency_pct drop_mv reverse_pct drift_pct vout_prev vout_last window_us
.endc
.end
"""


def netlist_lines(table):
    lines = []
    for name, device in table.items():
        node = {key: SIMULATOR_NODES[device[key]] for key in ("drain", "gate", "source", "body")}
        lines.append(f"x{name.lower()} {node['drain']} {node['gate']} {node['source']} {node['body']} {device['model']} "
                     f"w={device['width_um']:g}u l={device['length_um']:g}u ng={device['fingers']} m=1")
    return "\n".join(lines)


def drain_current(name, device):
    return f"@n.x{name.lower()}.n{device['model']}[ids]"


def transient_deck(table, corner, temperature, amplitude, start, periods, frequency=FREQUENCY, phase=0.0,
                   title="settled run", options=None):
    period = 1 / frequency
    probes = " ".join(drain_current(name, device) for name, device in table.items())
    ends = "\n".join(f"meas tran vout_end_{count} find v(vout) at={count * period:.6g}\nprint vout_end_{count}"
                     for count in range(1, periods + 1))
    currents = []
    for name, device in table.items():
        key = name.lower()
        currents += [
            f"let flow_{key} = abs({drain_current(name, device)})",
            f"let square_{key} = flow_{key}^2",
            f"meas tran charge_{key} integ flow_{key} from=$&t_last to=$&t_end",
            f"meas tran squared_{key} integ square_{key} from=$&t_last to=$&t_end",
            f"meas tran peak_{key} max flow_{key} from=0 to=$&t_end",
            f"let mean_ma_{key} = 1000*charge_{key}/period",
            f"let rms_ma_{key} = 1000*sqrt(squared_{key}/period)",
            f"let peak_ma_{key} = 1000*peak_{key}",
            f"print mean_ma_{key} rms_ma_{key} peak_ma_{key}",
        ]
    return TRANSIENT.format(
        title=title, options=options or OPTIONS, corner=corner, temperature=temperature, devices=netlist_lines(table), half=amplitude / 2,
        frequency=frequency, phase=phase, storage=STORAGE_F, load=LOAD_OHM, start=start, probes=probes,
        step=period / STEPS_PER_PERIOD, print_step=period / PRINT_STEPS_PER_PERIOD, stop=periods * period, period=period, ends=ends,
        currents="\n".join(currents), amplitude=amplitude)


FIGURES = ("efficiency_pct", "drop_mv", "reverse_pct", "drift_pct", "vout_prev", "vout_last", "window_us")


class Runner:
    def __init__(self, workers):
        self.folder = Path(tempfile.mkdtemp(prefix="rectifier_sizing."))
        self.comparator = comparator_subcircuit()
        self.workers = workers
        self.count = 0
        self.seconds = []

    def run(self, jobs, tolerant=False):
        """Run (key, deck, names) jobs, one folder a worker, and return key -> figures. A tolerant run gives
        the error text of a failed job in place of its figures."""
        def one(job):
            index, (key, deck, names) = job
            folder = self.folder / f"run{self.count + index}"
            folder.mkdir(parents=True)
            (folder / "comparator.spice").write_text(self.comparator)
            try:
                return key, simulate(deck, folder, names), folder
            except RuntimeError as error:
                if not tolerant:
                    raise
                stop = re.search(r"Timestep too small[^\n]*", str(error))
                return key, dict(stopped=stop.group(0) if stop else "ngspice failed"), folder

        with ThreadPoolExecutor(self.workers) as pool:
            done = list(pool.map(one, enumerate(jobs)))
        self.count += len(jobs)
        self.seconds += [values["seconds"] for _, values, _ in done if "timepoints" in values]
        return {key: (values, folder) for key, values, folder in done}

    def settle(self, cases, options=None, tolerant=False):
        """Settled runs of (key, table, corner, temperature, amplitude, start): rounds of ROUND_PERIODS periods,
        each from the end value extrapolated over the periods of the round before, until the period means
        change by less than SETTLED_SHARE of the amplitude or ROUNDS rounds are run."""
        names = FIGURES + tuple(f"vout_end_{count}" for count in range(1, ROUND_PERIODS + 1))
        state = {key: dict(start=start, rounds=0) for key, *_, start in cases}
        open_cases = list(cases)
        results = {}
        while open_cases:
            jobs = [(key, transient_deck(table, corner, temperature, amplitude, state[key]["start"], ROUND_PERIODS,
                                         options=options), names)
                    for key, table, corner, temperature, amplitude, _ in open_cases]
            done = self.run(jobs, tolerant)
            still = []
            for case in open_cases:
                key, amplitude = case[0], case[4]
                values = done[key][0]
                if "stopped" in values:
                    results[key] = values
                    continue
                state[key]["rounds"] += 1
                values["rounds"] = state[key]["rounds"]
                values["start"] = state[key]["start"]
                ends = [values[f"vout_end_{count}"] for count in range(1, ROUND_PERIODS + 1)]
                values["end"] = ends[-1]
                results[key] = values
                if values["drift_pct"] < 100 * SETTLED_SHARE or state[key]["rounds"] >= ROUNDS:
                    continue
                state[key]["start"] = extrapolate(ends)
                still.append(case)
            open_cases = still
        return results


def extrapolate(ends):
    """The settled period-end value from the last three, as a geometric series where it converges"""
    first, second, third = ends[-3:]
    step, last_step = second - first, third - second
    if step != 0 and 0 < last_step / step < 0.9:
        ratio = last_step / step
        return third + last_step * ratio / (1 - ratio)
    return third


def sweep_units(runner, conditions):
    """conditions: (corner, temperature) pairs; returns Resistance per condition"""
    jobs = [((corner, temperature), unit_deck(corner, temperature), ()) for corner, temperature in conditions]
    done = runner.run(jobs)
    resistances = {}
    for condition, (_, folder) in done.items():
        units = {}
        gate = None
        for index, length in enumerate(LENGTHS_UM):
            for model, prefix in ((NMOS, "nmos"), (PMOS, "pmos")):
                gate, values = read_vector(folder / f"{prefix}_{index}.txt")
                units[model, length] = values
        resistances[condition] = Resistance(gate, units)
    return resistances


# choice

def grid():
    for pmos_length in LENGTHS_UM:
        for pmos_fingers in FIRST_PMOS_FINGERS:
            for nmos_length in LENGTHS_UM:
                for nmos_fingers in FIRST_NMOS_FINGERS:
                    for switch_length in LENGTHS_UM:
                        for switch_fingers in SWITCH_FINGERS:
                            yield point((pmos_fingers, pmos_length), (nmos_fingers, nmos_length),
                                        (switch_fingers, switch_length))


def switch_not_stronger(candidate, resistance, gate_v):
    """MS never conducts better than a first-stage PMOS, so the drop margin comes from the first stage"""
    return resistance.ohm(PMOS, *candidate["switch"], gate_v) >= resistance.ohm(PMOS, *candidate["first_pmos"], gate_v)


def front(resistance, gate_v):
    """The candidates under the area reach whose path resistance no smaller candidate beats"""
    rows = []
    for candidate in grid():
        if not switch_not_stronger(candidate, resistance, gate_v):
            continue
        size = area(candidate)
        if size <= AREA_REACH_UM2:
            rows.append((size, float(resistance.path(candidate, gate_v)), candidate))
    rows.sort(key=lambda row: (row[0], row[1]))
    kept, best = [], math.inf
    for size, ohm, candidate in rows:
        if ohm < best:
            kept.append((size, ohm, candidate))
            best = ohm
    return kept


def spread(rows, count):
    """count rows evenly spaced along the front by path resistance"""
    if len(rows) <= count:
        return rows
    picks = numpy.linspace(0, len(rows) - 1, count).round().astype(int)
    return [rows[index] for index in sorted(set(picks))]


def comparator_figures():
    sizing = json.loads(COMPARATOR_SIZING.read_text())
    figures = {}
    for corner in CORNERS:
        figure = sizing["corners"][corner]
        figures[corner] = {key: figure[key] for key in ("fall_mv", "rise_mv", "delay_on_us", "delay_off_us", "draw_ua")}
    return figures


def hand_for(candidate, resistance, comparator, amplitude, start=None):
    figures = dict(comparator, switch=(candidate["switch"][0] * FINGER_UM, candidate["switch"][1]))
    first = lambda gate_v: (resistance.ohm(PMOS, *candidate["first_pmos"], gate_v)
                            + resistance.ohm(NMOS, *candidate["first_nmos"], gate_v))
    switch = lambda gate_v: float(resistance.ohm(PMOS, *candidate["switch"], gate_v))
    return hand_run(amplitude, first, switch, figures, amplitude - 0.1 if start is None else start)


TRIAL_OPTIONS = ("method=gear rshunt=1e12 cshunt=10f", "method=gear rshunt=1e12 cshunt=100f", OPTIONS)
TRIAL_CONDITIONS = (("ss", HOT_C, 2.0), ("ss", ROOM_C, 2.0), ("tt", ROOM_C, 2.0), ("tt", ROOM_C, 3.0), ("ff", ROOM_C, 3.0))


def option_trial(runner, candidates, resistance, comparator):
    """Runs every candidate at the trial conditions with each option set and prints how many stopped"""
    for options in TRIAL_OPTIONS:
        jobs = []
        for index, candidate in enumerate(candidates):
            for corner, temperature, amplitude in TRIAL_CONDITIONS:
                start = hand_for(candidate, resistance[corner, temperature], comparator[corner], amplitude)["vout_end"]
                deck = transient_deck(devices(candidate), corner, temperature, amplitude, start, ROUND_PERIODS,
                                      options=options)
                jobs.append(((index, corner, temperature, amplitude), deck, FIGURES))
        done = runner.run(jobs, tolerant=True)
        stopped = sorted(key for key, (values, _) in done.items() if "stopped" in values)
        print(f"{options}: {len(stopped)} of {len(jobs)} runs stopped {stopped}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--candidates", type=int, default=14)
    parser.add_argument("--option-trial", action="store_true",
                        help="only run the candidates with each of the trial option sets and print what stopped")
    args = parser.parse_args(argv)
    began = time.monotonic()
    runner = Runner(args.workers)
    comparator = comparator_figures()

    # on-resistance of the units
    conditions = [(corner, ROOM_C) for corner in CORNERS] + [("ss", HOT_C)]
    resistance = sweep_units(runner, conditions)
    hot = resistance["ss", HOT_C]

    # candidates along the front at ss and 85 C, the paper's point first
    drive = AMPLITUDES[0] - TARGET_DROP_MV / 1000
    rows = [row for row in front(hot, drive)
            if abs(hand_for(row[2], hot, comparator["ss"], 2.0)["drop_mv"] - TARGET_DROP_MV) <= WINDOW_MV]
    paper = point((40, 2.0), (40, 2.0), (40, 2.0))
    candidates = [paper] + [candidate for _, _, candidate in spread(rows, args.candidates)]
    if args.option_trial:
        option_trial(runner, candidates, resistance, comparator)
        shutil.rmtree(runner.folder)
        return 0

    # hand and simulated drop at ss and 85 C, ss and 27 C, and efficiency at typical
    cases, hand = [], {}
    for index, candidate in enumerate(candidates):
        table = devices(candidate)
        for condition, amplitude, corner, temperature in (("ss_hot", 2.0, "ss", HOT_C), ("ss", 2.0, "ss", ROOM_C),
                                                          ("tt_2v0", 2.0, "tt", ROOM_C), ("tt_3v0", 3.0, "tt", ROOM_C)):
            figures = comparator["ss" if corner == "ss" else corner]
            estimate = hand_for(candidate, resistance[corner, temperature], figures, amplitude)
            hand[index, condition] = estimate
            cases.append(((index, condition), table, corner, temperature, amplitude, estimate["vout_end"]))
    simulated = runner.settle(cases)

    # the least area that meets the target
    meeting = [index for index in range(len(candidates)) if simulated[index, "ss_hot"]["drop_mv"] <= TARGET_DROP_MV]
    if not meeting:
        raise SystemExit(f"no candidate meets {TARGET_DROP_MV:g} mV at ss and {HOT_C:g} C")
    chosen_index = min(meeting, key=lambda index: (area(candidates[index]), simulated[index, "ss_hot"]["drop_mv"]))
    chosen = candidates[chosen_index]
    table = devices(chosen)

    # one hand figure against the simulation
    hand_drop = hand[chosen_index, "ss_hot"]["drop_mv"]
    simulated_drop = simulated[chosen_index, "ss_hot"]["drop_mv"]
    if not agrees(simulated_drop, hand_drop):
        raise SystemExit(f"hand drop {hand_drop:.1f} mV and simulated {simulated_drop:.1f} mV differ by more "
                         f"than {100 * HAND_SHARE:g} %")

    # start values at every corner and both amplitudes, and the fault for information
    cases = []
    for corner in CORNERS:
        for amplitude in AMPLITUDES:
            estimate = hand_for(chosen, resistance[corner, ROOM_C], comparator[corner], amplitude)
            cases.append(((corner, amplitude), table, corner, ROOM_C, amplitude, estimate["vout_end"]))
    settled = runner.settle(cases)

    # MS cut twentyfold, in whole fingers where they divide and as one narrow finger otherwise
    faulted = dict(chosen, switch=(chosen["switch"][0] / FAULT_CUT, chosen["switch"][1]))
    fault_table = json.loads(json.dumps(table))
    switch = fault_table["MS"]
    switch["width_um"] = round(switch["width_um"] / FAULT_CUT, 3)
    switch["fingers"] = switch["fingers"] // FAULT_CUT if switch["fingers"] % FAULT_CUT == 0 else 1
    fault = {}
    for options in (OPTIONS, COLD_OPTIONS):
        cases = []
        for amplitude in AMPLITUDES:
            estimate = hand_for(faulted, resistance["tt", ROOM_C], comparator["tt"], amplitude)
            cases.append(((options, amplitude), fault_table, "tt", ROOM_C, amplitude, estimate["vout_end"]))
        fault.update(runner.settle(cases, options=options, tolerant=True))

    # the same runs with a ten times smaller shunt capacitance, where they go through
    shunts = {}
    for corner, temperature, start in (("tt", ROOM_C, settled["tt", 2.0]["end"]),
                                       ("ss", HOT_C, simulated[chosen_index, "ss_hot"]["end"])):
        for options in (OPTIONS, FINE_SHUNT):
            deck = transient_deck(table, corner, temperature, 2.0, start, ROUND_PERIODS, options=options)
            shunts[corner, temperature, options] = deck
    shunts = runner.run([(key, deck, FIGURES) for key, deck in shunts.items()], tolerant=True)

    # cold starts from 0 V at 3.0 V and the fast corner
    cold = {}
    for frequency, phase in ((FREQUENCY, 0.0), (FREQUENCY, 90.0), (10e3, 0.0), (10e3, 90.0)):
        title = f"cold start at {frequency:g} Hz, phase {phase:g} degrees"
        for options in (COLD_OPTIONS, OPTIONS):
            cold[frequency, phase, options] = transient_deck(table, "ff", ROOM_C, 3.0, 0.0, COLD_PERIODS,
                                                             frequency=frequency, phase=phase, title=title,
                                                             options=options)
    names = tuple(f"peak_ma_{name.lower()}" for name in table)
    cold = runner.run([(key, deck, names) for key, deck in cold.items()], tolerant=True)
    if any("stopped" in cold[key][0] for key in cold if key[2] == COLD_OPTIONS):
        raise SystemExit(f"a cold start stopped with {COLD_OPTIONS}")

    # what a 60 mV drop at the slow corner would cost, by scaling every width of the chosen point
    tight = tight_cost(chosen, resistance["ss", ROOM_C], comparator["ss"])
    tight_table = devices(tight["candidate"])
    tight_run = runner.settle([("tight", tight_table, "ss", ROOM_C, 2.0, tight["hand"]["vout_end"])])["tight"]

    timing = runner.run([("timing", transient_deck(table, "tt", ROOM_C, 2.0, settled["tt", 2.0]["end"],
                                                   ROUND_PERIODS, title="timing"), FIGURES)])["timing"][0]

    result = dict(
        generated_by="sizing/rectifier.py, edit the script and not this file",
        bench=dict(frequency_hz=FREQUENCY, storage_f=STORAGE_F, load_ohm=LOAD_OHM, steps_per_period=STEPS_PER_PERIOD,
                   round_periods=ROUND_PERIODS, rounds=ROUNDS),
        target_drop_mv=TARGET_DROP_MV,
        drive_v=drive,
        devices=table,
        area_um2=area(chosen),
        start_vout={corner: {f"{amplitude:.1f}": settled[corner, amplitude]["end"] for amplitude in AMPLITUDES}
                    for corner in CORNERS},
        currents={name: dict(mean_ma=settled["ff", 3.0][f"mean_ma_{name.lower()}"],
                             rms_ma=settled["ff", 3.0][f"rms_ma_{name.lower()}"],
                             peak_ma=max(values[f"peak_ma_{name.lower()}"] for key, (values, _) in cold.items()
                                         if key[2] == COLD_OPTIONS))
                  for name in table},
        hand_check=dict(figure="drop_mv at ss and 85 C, 2.0 V", hand=hand_drop, simulated=simulated_drop,
                        share=HAND_SHARE),
        unit_ohm={f"{corner}_{temperature:g}c": {model: {f"{length:g}": float(resistance[corner, temperature].ohm(
            model, 1, length, drive)) for length in LENGTHS_UM} for model in (NMOS, PMOS)}
            for corner, temperature in conditions},
        candidates=[dict(label=label(candidate), area_um2=area(candidate), chosen=index == chosen_index,
                         **{f"{condition}_{key}": simulated[index, condition][key]
                            for condition in ("ss_hot", "ss", "tt_2v0", "tt_3v0")
                            for key in ("drop_mv", "efficiency_pct", "reverse_pct", "drift_pct")},
                         hand_ss_hot_drop_mv=hand[index, "ss_hot"]["drop_mv"])
                    for index, candidate in enumerate(candidates)],
        settled={f"{corner}_{amplitude:.1f}": {key: settled[corner, amplitude][key] for key in FIGURES + ("rounds",)}
                 for corner in CORNERS for amplitude in AMPLITUDES},
        hand={f"{corner}_2.0": hand_for(chosen, resistance[corner, ROOM_C], comparator[corner], 2.0)
              for corner in CORNERS} | {"ss_hot_2.0": hand[chosen_index, "ss_hot"]},
        fault=[dict(options=options, amplitude=amplitude, switch_width_um=switch["width_um"],
                    **{key: values[key] for key in FIGURES + ("rounds", "stopped") if key in values})
               for (options, amplitude), values in fault.items()],
        tight=dict(scale=tight["scale"], label=label(tight["candidate"]), area_um2=tight["scale"] * area(chosen),
                   hand_drop_mv=tight["hand"]["drop_mv"], simulated_drop_mv=tight_run["drop_mv"],
                   drift_pct=tight_run["drift_pct"]),
        options=OPTIONS,
        cold_options=COLD_OPTIONS,
        cold_starts=[dict(frequency_hz=frequency, phase_deg=phase, options=options,
                          **({"stopped": values["stopped"]} if "stopped" in values else
                             {"peak_ma_ms": values["peak_ma_ms"]}))
                     for (frequency, phase, options), (values, _) in cold.items()],
        shunt_check=[dict(corner=corner, temperature_c=temperature, options=options,
                          **{key: values.get(key) for key in ("drop_mv", "efficiency_pct", "reverse_pct", "stopped")
                             if key in values})
                     for (corner, temperature, options), (values, _) in shunts.items()],
        switch_gate_pf=1e12 * gate_capacitance(table["MS"]["width_um"], table["MS"]["length_um"]),
        comparator=comparator,
        run=dict(timing_seconds=timing["seconds"], timing_points=timing.get("timepoints"),
                 transients=len(runner.seconds), transient_seconds=sum(runner.seconds),
                 wall_seconds=time.monotonic() - began, workers=args.workers))
    text = json.dumps(result, indent=1)
    JSON_OUT.write_text("{" + text[1:].lstrip() + "\n")
    REPORT_OUT.write_text(report(result))
    shutil.rmtree(runner.folder)
    print(f"wrote {JSON_OUT.relative_to(ROOT)} and {REPORT_OUT.relative_to(ROOT)}")
    return 0


def tight_cost(chosen, resistance, comparator):
    """The least scale of every width of the chosen point whose hand drop at the slow corner is TIGHT_DROP_MV"""
    scale = 1.0
    while scale < 64:
        candidate = {part: (math.ceil(fingers * scale), length) for part, (fingers, length) in chosen.items()}
        estimate = hand_for(candidate, resistance, comparator, 2.0)
        if estimate["drop_mv"] <= TIGHT_DROP_MV:
            return dict(scale=scale, candidate=candidate, hand=estimate)
        scale *= 1.25
    return dict(scale=scale, candidate=candidate, hand=estimate)


def report(result):
    chosen = next(row for row in result["candidates"] if row["chosen"])
    bench, hand_check, tight = result["bench"], result["hand_check"], result["tight"]
    lines = [
        "<!-- generated by sizing/rectifier.py, edit the script and not this file -->",
        "# Rectifier sizing",
        "",
        f"Sine bench of {bench['frequency_hz']:g} Hz with {1e6 * bench['storage_f']:g} uF and "
        f"{bench['load_ohm'] / 1000:g} kohm on VOUT, the rectifier's five large devices as single multi-finger "
        "instances of 10 um fingers and the comparator's schematic netlist. Each run starts VOUT at the hand "
        f"model's period-end value and runs rounds of {bench['round_periods']} periods, each from the end value "
        f"extrapolated over the round before, until the period means move by less than 0.0125 % of the amplitude "
        f"(at most {bench['rounds']} rounds). The maximum step is a {bench['steps_per_period']}th of a period.",
        "",
        "## On-resistance",
        "",
        f"One DC sweep of 10 um units at |VDS| 50 mV, given here as R times W at |VGS| {result['drive_v']:g} V, "
        "the gate drive of every device while it conducts at 2.0 V.",
        "",
        "| Condition | NMOS L 0.5 | NMOS L 1 | NMOS L 2 | PMOS L 0.5 | PMOS L 1 | PMOS L 2 |",
        "|---|---|---|---|---|---|---|",
    ]
    for condition, models in result["unit_ohm"].items():
        cells = [f"{10 * models[model][length] / 1000:.2f}" for model in (NMOS, PMOS) for length in ("0.5", "1", "2")]
        lines.append(f"| {condition.replace('_', ', ').replace('c', ' C')} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "The figures are kohm um. A shorter channel lowers the resistance almost in proportion, while the array "
        "grows only by its gate length a finger, so the short channels win on area.",
        "",
        "## Candidates",
        "",
        f"The candidates lie on the front of least estimated array area (MP1, MP2, MN1, MN2 and MS, each drawn by "
        f"`switch.draw_switch` near square with {BUS_MA:g} mA buses) against path resistance at ss and 85 C, up to "
        f"{AREA_REACH_UM2:g} um2 in all, with MS never stronger than a first-stage PMOS, taken where the hand drop "
        f"at ss and 85 C lies within {WINDOW_MV:g} mV of the target. The first row is the "
        "paper's 400/2 um for every device. Drops are in mV and efficiencies in % at 27 C unless marked.",
        "",
        "| Sizes (W/L um) | Area (um2) | Drop ss 85 C, hand | Drop ss 85 C | Drop ss | Efficiency tt 2.0 V | "
        "Efficiency tt 3.0 V |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in result["candidates"]:
        mark = " (chosen)" if row["chosen"] else ""
        lines.append(f"| {row['label']}{mark} | {row['area_um2']:.0f} | {row['hand_ss_hot_drop_mv']:.1f} | "
                     f"{row['ss_hot_drop_mv']:.1f} | {row['ss_drop_mv']:.1f} | {row['tt_2v0_efficiency_pct']:.2f} | "
                     f"{row['tt_3v0_efficiency_pct']:.2f} |")
    lines += [
        "",
        f"We take the least area whose simulated drop at ss and 85 C is {result['target_drop_mv']:g} mV or less: "
        f"{chosen['label']}, {chosen['area_um2']:.0f} um2, {chosen['ss_hot_drop_mv']:.1f} mV. The hand drop there is "
        f"{hand_check['hand']:.1f} mV against {hand_check['simulated']:.1f} mV simulated, within the "
        f"{100 * hand_check['share']:g} % that the script asks.",
        "",
        "## The chosen point",
        "",
        "The hand model treats the first stage and MS as resistors that follow their gate drive, closes MS a "
        "delay after A passes the comparator's rising trip and opens it a delay after its drop falls under the "
        "falling trip, and charges MS's gate from VOUT at every opening. The conduction window is the time MS "
        "is closed in each half period (the gate below half of VOUT in the simulation).",
        "",
        "| Figure | tt | ss | ff | ss 85 C |",
        "|---|---|---|---|---|",
    ]
    hand = result["hand"]
    settled = result["settled"]
    order = ("tt_2.0", "ss_2.0", "ff_2.0", "ss_hot_2.0")

    def row(text, source, key, digits):
        return f"| {text} | " + " | ".join(f"{source[name][key]:.{digits}f}" if name in source else "" for name in order) + " |"
    lines += [
        row("drop at 2.0 V, hand (mV)", hand, "drop_mv", 1),
        row("drop at 2.0 V, simulated (mV)", settled | {"ss_hot_2.0": dict(drop_mv=chosen["ss_hot_drop_mv"])}, "drop_mv", 1),
        row("ripple, hand (mV)", hand, "ripple_mv", 1),
        row("conduction window, hand (us)", hand, "window_us", 0),
        row("conduction window, simulated (us)", settled, "window_us", 0),
        row("path current RMS, hand (mA)", hand, "rms_ma", 3),
        row("path current peak, hand (mA)", hand, "peak_ma", 3),
        row("conduction loss, hand (uW)", hand, "conduction_uw", 2),
        row("output power, hand (uW)", hand, "output_uw", 1),
        row("efficiency at 2.0 V, hand (%)", hand, "efficiency_pct", 2),
        row("efficiency at 2.0 V, simulated (%)", settled, "efficiency_pct", 2),
        row("reverse share at 2.0 V, simulated (%)", settled, "reverse_pct", 4),
        "",
        "| Figure | tt | ss | ff |",
        "|---|---|---|---|",
    ]
    for amplitude in ("2.0", "3.0"):
        for key, text, digits in (("drop_mv", "drop (mV)", 1), ("efficiency_pct", "efficiency (%)", 2),
                                  ("drift_pct", "drift of the last period (%)", 4), ("rounds", "rounds", 0)):
            lines.append(f"| {text} at {amplitude} V | " + " | ".join(
                f"{settled[f'{corner}_{amplitude}'][key]:.{digits}f}" for corner in CORNERS) + " |")
        lines.append(f"| start value of VOUT at {amplitude} V | " + " | ".join(
            f"{result['start_vout'][corner][amplitude]:.5f}" for corner in CORNERS) + " |")
    comparator = result["comparator"]
    gate_pf = result["switch_gate_pf"]
    lines += [
        "",
        f"MS's gate holds about {gate_pf:.2f} pF (oxide and overlap by hand). The comparator charges it from "
        "VOUT once at every opening, twice a period, which at 2.0 V costs "
        f"{2 * gate_pf * 1.9:.2f} pC or {2 * gate_pf * 1e-12 * 1.9 ** 2 * bench['frequency_hz'] * 1e9:.2f} nW. "
        "The comparator's worst static supply is " + ", ".join(
            f"{comparator[corner]['draw_ua']:.2f} uA at {corner}" for corner in CORNERS) +
        f", about {comparator['tt']['draw_ua'] * 1.9:.2f} uW. Both are small against the conduction loss.",
        "",
        "## Device currents",
        "",
        "Drain current of each large device, settled at 3.0 V and the fast corner (mean of the magnitude and RMS "
        "over the last period), and the largest over cold starts from 0 V at 3.0 V and the fast corner, at "
        "100 Hz and 10 kHz, each starting at the sine's zero and at its crest, over ten periods. The switch "
        "buses are sized from the RMS figure and the contacts and vias checked against the largest.",
        "",
        f"The cold starts use `.option {result['cold_options']}`. Before the storage node charges, the comparator "
        "has no supply and MS stays on, so the peak is set by the path and the storage capacitor and not by the "
        "comparator's nodes that the large shunt slows. MS's largest current in each cold start, with that set "
        "and with the settled runs' set where it ran:",
        "",
        "| Start | " + " | ".join(f"`{options}`" for options in dict.fromkeys(row["options"] for row in result["cold_starts"])) + " |",
        "|---|---|---|",
    ]
    starts = {}
    for row in result["cold_starts"]:
        starts.setdefault((row["frequency_hz"], row["phase_deg"]), []).append(
            f"stopped" if "stopped" in row else f"{row['peak_ma_ms']:.2f} mA")
    for (frequency, phase), cells in starts.items():
        lines.append(f"| {frequency:g} Hz, {phase:g} degrees | " + " | ".join(cells) + " |")
    lines += [
        "",
        "| Device | W/L (um) | fingers | mean (mA) | RMS (mA) | largest (mA) |",
        "|---|---|---|---|---|---|",
    ]
    for name, device in result["devices"].items():
        current = result["currents"][name]
        lines.append(f"| {name} | {device['width_um']:g}/{device['length_um']:g} | {device['fingers']} | "
                     f"{current['mean_ma']:.3f} | {current['rms_ma']:.3f} | {current['peak_ma']:.2f} |")
    lines += [
        "",
        "## The switch_width fault",
        "",
        f"For information, MS cut {FAULT_CUT}-fold to {result['fault'][0]['switch_width_um']:g} um and settled at "
        "typical, with the settled runs' options and with the cold starts' options:",
        "",
        "| Options | Amplitude (V) | Efficiency (%) | Drop (mV) | Drift (%) | Rounds |",
        "|---|---|---|---|---|---|",
    ]
    for row in result["fault"]:
        if "stopped" in row:
            lines.append(f"| `{row['options']}` | {row['amplitude']:g} | stopped: {row['stopped']} | | | |")
        else:
            lines.append(f"| `{row['options']}` | {row['amplitude']:g} | {row['efficiency_pct']:.2f} | "
                         f"{row['drop_mv']:.1f} | {row['drift_pct']:.4f} | {row['rounds']:.0f} |")
    lines += [
        "",
        "## A 60 mV drop",
        "",
    ]
    if tight["hand_drop_mv"] <= TIGHT_DROP_MV:
        lines.append(
            f"Scaling every width of the chosen point by {tight['scale']:.2f} ({tight['label']}) gives "
            f"{tight['hand_drop_mv']:.1f} mV by hand at ss and 27 C and {tight['simulated_drop_mv']:.1f} mV "
            f"simulated (drift {tight['drift_pct']:.4f} %), for about {tight['area_um2']:.0f} um2 of arrays. "
            "The ripple of the storage node alone takes about half of that drop.")
    else:
        lines.append(
            f"Even {tight['scale']:.0f} times every width of the chosen point gives {tight['hand_drop_mv']:.1f} mV by "
            f"hand at ss and 27 C ({tight['simulated_drop_mv']:.1f} mV simulated), so 60 mV is out of reach, "
            "mostly because of the storage node's ripple.")
    lines += [
        "",
        "## Simulator options",
        "",
        f"Every run uses `.option {result['options']}`. A floating midpoint and node A, which floats whenever "
        "every switch is off, stop ngspice with a timestep too small as MS turns on unless it has a shunt "
        "capacitance at every node. `python3 sizing/rectifier.py --option-trial` runs every candidate below at "
        "ss and 85 C, ss, tt and ff with 10 fF, with 100 fF and with this set, and prints the runs that stop "
        "(doc/rectifier.md gives its output). A 100 fF shunt "
        "slows the comparator's high-impedance nodes, so the same chosen runs were tried with 10 fF from the same "
        "start:",
        "",
        "| Corner | Options | Drop (mV) | Efficiency (%) | Reverse share (%) |",
        "|---|---|---|---|---|",
    ]
    for check in result["shunt_check"]:
        corner = f"{check['corner']}, {check['temperature_c']:g} C"
        if "stopped" in check:
            lines.append(f"| {corner} | {check['options']} | stopped: {check['stopped']} | | |")
        else:
            lines.append(f"| {corner} | {check['options']} | {check['drop_mv']:.2f} | {check['efficiency_pct']:.3f} | "
                         f"{check['reverse_pct']:.4f} |")
    run = result["run"]
    lines += [
        "",
        "## Cost",
        "",
        f"One settled run of {bench['round_periods']} periods at typical and 2.0 V took {run['timing_seconds']:.1f} s "
        f"on one core with {run['timing_points']} time points. The script ran {run['transients']} transients "
        f"({run['transient_seconds'] / 60:.1f} core-minutes) and took {run['wall_seconds'] / 60:.1f} minutes on "
        f"{run['workers']} workers.",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
