# Rectifier design notes

The rectifier is the two-stage full-wave rectifier of "Low Power High Performance Voltage Rectifier for Autonomous Microsystems" (section 3). The first stage is the negative voltage converter of section 3.1: two cross-coupled PMOS pass the higher input to node A and two cross-coupled NMOS tie the lower input to VSS. The second stage is the active diode of section 3.2: a PMOS switch MS from A to VOUT whose gate is driven by a comparator supplied from VOUT. The comparator is laid out (doc/comparator.md), and the two stages and the whole rectifier have schematics (cells/first_stage.sch, cells/active_diode.sch and cells/rectifier.sch) but no layout yet. Node A is a net of its own name inside the rectifier, so a testbench can probe it. This note collects the requirements that the comparator and its benches must meet beyond the locked rows, so that they are designed in from the start.

## Sizing

The rectifier is sized by `python3 sizing/rectifier.py`, which needs `make build/netlist/comparator.spice` first and writes sizing/rectifier.json and sizing/rectifier.md. Every figure in this section comes from that script's run on the schematic with the real comparator, unless it says otherwise. The schematics carry the sizes from the JSON file, and tests/test_rectifier_schematics.py holds the netlists to it.

| Device | W/L (um) | Fingers of 10 um | Array (um2, estimate) |
|---|---|---|---|
| MP1, MP2 | 140/0.5 | 14 | 243 each |
| MN1, MN2 | 80/0.5 | 8 | 158 each |
| MS | 140/0.5 | 14 | 243 |

The five arrays take about 1044 um2 in all. The estimate draws each array with `switch.draw_switch` in the row count nearest to square, with its buses sized for 5 mA. It leaves out the wiring between the arrays, the guard rings and the comparator.

### Why these sizes

The tight row is the output drop (150 mV at 2.0 V). We size for 135 mV or less at ss and 85 C on the schematic, which keeps about 15 mV for wiring and for the comparator's offset and delay at the slow and hot crossing. At the slow corner and 27 C the same point gives 123.8 mV, and at ss and 85 C it gives 133.6 mV.

The drop has two parts. The storage node discharges into the load between conduction pulses, so even an ideal path loses about half the ripple (about 75 mV peak to peak, so about 40 mV). The rest is the path resistance, because the load current of about 95 uA flows only in two windows of about 1 ms each period, with peaks near 0.7 mA. The path is one first-stage PMOS, MS and one first-stage NMOS in series, and each conducts with about VOUT on its gate.

The script sweeps W and L of each device type over 0.5, 1 and 2 um channels and up to 15000 um2 of arrays. For each total area it keeps the point with the least path resistance at ss and 85 C. Short channels win clearly. Halving L from 1 to 0.5 um halves the resistance of a finger, while the array only shrinks, because a finger of 10 um costs about L plus 0.38 um of row length. So every point on the front uses L = 0.5 um, close to the kit's shortest sg13_hv gate, and the paper's 400/2 um for every device takes 7304 um2 and still drops 160.9 mV at ss and 85 C.

MS is never allowed to conduct better than a first-stage PMOS. A strong MS turns every millivolt of comparator offset into reverse current, so the drop margin should come from the first stage. Below that limit the least area is reached with MS as strong as MP1, which is where the chosen point sits. We then take the least area whose simulated drop at ss and 85 C meets 135 mV. The next smaller point on the front (120/0.5 um PMOS) gives 144.3 mV.

A 60 mV drop at the slow corner would need every width about 6 times larger, about 6200 um2 of arrays (55.5 mV simulated at ss and 27 C). The ripple alone takes about two thirds of such a drop.

### On-resistance

A DC sweep of one 10 um unit of each type and length at |VDS| 50 mV gives the resistance per corner, scaled by the number of fingers. At |VGS| 1.865 V, the gate drive while the path conducts at 2.0 V:

| Condition | NMOS 0.5 um (kohm um) | PMOS 0.5 um (kohm um) | MP1 + MN1 + MS (ohm) |
|---|---|---|---|
| tt, 27 C | 2.57 | 10.00 | 175 |
| ss, 27 C | 2.81 | 11.50 | 199 |
| ff, 27 C | 2.35 | 8.76 | 155 |
| ss, 85 C | 3.48 | 12.76 | 226 |

The 1 um and 2 um units and the other corners are in sizing/rectifier.md.

### Hand model

The script's hand model treats the first stage and MS as resistors that follow their gate drive (the input difference for the first stage, VOUT for MS). MS closes a delay after A rises above VOUT by the comparator's rising trip and opens a delay after its own drop falls under the falling trip, with the trips and delays of sizing/comparator.json. The comparator's supply and the charge of MS's gate (about 0.44 pF, 1.7 pC a period) come out of VOUT. The model solves the storage node period by period until it settles.

The hand drop at ss and 85 C is 136.3 mV against 133.6 mV simulated. The script stops if the two differ by more than 20 %, so a factor of 2 in the resistance or a lost conduction window fails it. It gives the conduction window within about 1 % of the simulation (1010 against 1003 us a half period at tt). Its efficiency is about 0.5 points below the simulation at every corner, a gap that we have not traced.

### Figures of the chosen point

Settled runs of the schematic, each started from the hand model's end value and run in rounds of three periods (every run below settled in its first or second round):

| Figure | tt | ss | ff |
|---|---|---|---|
| drop at 2.0 V (mV) | 114.5 | 123.8 | 106.5 |
| efficiency at 2.0 V (%) | 95.26 | 94.89 | 95.56 |
| reverse share at 2.0 V (%) | 0.0002 | 0.0002 | 0.0002 |
| drop at 3.0 V (mV) | 139.8 | 155.7 | 129.4 |
| efficiency at 3.0 V (%) | 95.94 | 95.53 | 96.20 |
| start value of VOUT at 2.0 V (V) | 1.88331 | 1.87410 | 1.89111 |
| start value of VOUT at 3.0 V (V) | 2.85619 | 2.84064 | 2.86640 |

The start values are the VOUT at the end of the last settled period, which the main bench takes as its start table (benches/main/start_table.py). The efficiency rows have wide margins (80 and 75 %). Note that the drop is only held at 2.0 V, and at 3.0 V it is larger because the load current is larger.

For information, the switch_width fault (MS cut twentyfold to one 7 um finger) settles at 69.9 % and 672.6 mV at 2.0 V at typical, and at 77.3 % and 763.6 mV at 3.0 V. So it misses efficiency_2v0 and output_drop_2v0 by a wide margin on the clean design.

### Device currents

| Device | Mean (mA) | RMS (mA) | Largest (mA) |
|---|---|---|---|
| MP1, MP2 | 0.072 | 0.265 | 21.0 |
| MN1, MN2 | 0.072 | 0.265 | 21.4 |
| MS | 0.144 | 0.374 | 13.8 |

Mean and RMS are taken over a settled period at 3.0 V and the fast corner. The largest is over cold starts from 0 V at 3.0 V and the fast corner, at 100 Hz and 10 kHz, each started at the sine's zero and at its crest. The first stage carries more than MS's channel at a cold start. The rest most likely reaches VOUT through MS's body diode (A to the N-well on VOUT) while the storage node is nearly empty and while the comparator holds MS off with A a few hundred millivolts above VOUT (Comparator design notes, Layout), but the script does not save the diode current. The layout will size the switch buses from the RMS figure and check the contacts and vias against the largest.

### Simulator options

Node A floats whenever every switch is off, and the two sources float on their 1 Gohm midpoint. ngspice then stops with a timestep too small as MS turns on, in different runs for different option sets. `python3 sizing/rectifier.py --option-trial` runs every candidate at ss and 85 C, ss and tt at 2.0 V and tt and ff at 3.0 V with three option sets and prints the runs that stop:

| Option set | Runs that stopped (of 75) |
|---|---|
| `method=gear rshunt=1e12 cshunt=10f` | 4 (tt at 2.0 V and 3.0 V, ff at 3.0 V) |
| `method=gear rshunt=1e12 cshunt=100f` | 0 |
| `method=gear reltol=1e-4 rshunt=1e12 cshunt=100f` | 0 |

On this list both sets with 100 fF ran every run. We keep the tighter reltol, which had also run every run of an earlier and coarser candidate list while the script was being written, where 100 fF at the default reltol stopped some. That earlier list is not kept, so only the table above can be remade.

The settled runs therefore use `.option method=gear reltol=1e-4 rshunt=1e12 cshunt=100f`. The 100 fF shunt slows the comparator's high-impedance nodes, so the script repeats two chosen runs with 10 fF from the same start. The drop moved by 0.07 mV at tt and 0.19 mV at ss and 85 C, and efficiency by 0.006 points or less. The cold starts stopped with this set at 100 Hz and ran only with a 1 pF shunt, which they use. Before the storage node charges the comparator has no supply and MS stays on, so the peak is set by the path and the storage capacitor. At 10 kHz, where both sets ran, MS's largest current was 13.75 mA in both.

### Run cost

One settled run of three periods at tt and 2.0 V took 5.2 s on one core with 5544 time points, with the five large devices as single multi-finger instances. The whole script ran 87 transients, 11.0 core-minutes, and took 5.0 minutes on 8 workers. The 60 mV point and the fault are included. `--option-trial` adds 75 runs for each of the three option sets in the table above; their time was not recorded.

## Main bench

benches/main/main.sch is the testbench of the rows efficiency_2v0, efficiency_3v0, output_drop_2v0, reverse_charge, reverse_charge_mc and settled. Two sine sources of half the amplitude each, at 100 Hz, drive IN1 and IN2 in series, and their midpoint is tied to ground through 1 Gohm, so the input floats as a transducer does. VSS is ground. VOUT carries the 5 uF storage capacitor and the 20 kohm load behind a 0 V source, Vpin, that measures the pin current. xschem writes it to build/benches/main.spice with the rectifier's schematic netlist below it.

### Settling

The control script settles by count. It starts VOUT (and the load node) at the start table's value for the corner, which it tells from the kit's hv NMOS oxide factor (1.00 at tt, 1.04 at ss, 0.96 at ff), taken linearly between the 2.0 V and 3.0 V entries. A corner that is none of the three stops the run with an error and no figure. The start table is typed into the schematic by benches/main/start_table.py from the settled runs of the sizing, and a test holds the schematic to sizing/rectifier.json.

A round runs three periods from its start, and the last round takes what is left of the 16, two to four periods. The run stops when the period-mean VOUT of the last two periods differs by less than 0.0125 % of the amplitude, a quarter of the settled row's 0.05 %. Otherwise the next round starts from the last period-end VOUT plus the sum of the geometric series of the period-end steps, where the ratio of the last two steps lies between 0 and 0.95, and never outside 0 V to the amplitude. The rounds stop at 16 periods in all, and a run that reaches the cap still prints its figures, so that the settled row catches it. The control script keeps numbers between rounds in ngspice set variables, which hold six significant digits: 30 uV at most at 3 V, against the settle limit of 375 uV there.

tests/test_main_bench.py runs the bench's own lines on a diode bridge in place of the rectifier, which needs no kit. A start 1.2 V off settles by restarts inside the cap, a settled start stops after three periods, a 3 Hz current into VOUT keeps the run from settling until the cap of 16 periods and it still prints, each corner takes its own start, and the bridge's charge and output energy agree with the load's within 0.2 %, so a factor of 2 or a wrong window fails.

### What it prints

Over the last period of the last round, as `name = number`:

| Name | Meaning |
|---|---|
| efficiency_pct | 100 times energy_out over energy_in (equation 1, at the pins) |
| drop_mv | 1000 times the amplitude minus vout_last |
| reverse_pct | 100 times charge_reverse over charge_forward, a magnitude |
| drift_pct | 100 times the magnitude of vout_last minus vout_prev, over the amplitude |
| periods, rounds | periods and rounds that the run took |
| energy_in | integral of v(IN1, IN2) times the current that Vin1 delivers |
| energy_out | integral of v(VOUT) times the pin current through Vpin |
| charge_forward, charge_reverse | integral of the magnitude of Vin1's current while the source delivers power, and while it takes power back |
| vout_prev, vout_last | mean of v(VOUT) over the second-last and the last period, with its sign |

The integrals are trapezoidal. Each is a running integral from ngspice's integ() function, read by meas find at the two ends of the window. We do not use meas integ, because it switches to Simpson's rule wherever three steps are equal. On the same time points, that differs from a trapezoidal integral by up to 1.1e-4 of the energies at the bench's step, which is as large as the tolerance of the NumPy check below. The settle test inside the rounds still uses meas integ, because it only compares two period means.

It writes main.raw with only the five vectors that these use: v(in1), v(in2), v(vout), i(vin1) and i(vpin).

### NumPy check

benches/main/post.py runs after every main run. It reads main.raw with our reader (aldlay/raw.py) and integrates the same six quantities with the trapezoidal rule. The windows are the last 10 ms of the data and the 10 ms before, with each end interpolated linearly. It then prints meas_gap, the largest ratio of the difference from what the deck printed to the quantity's tolerance. The tolerance is 0.01 % of the NumPy value plus a floor: 1e-7 of the input energy for the energies, 1e-7 of the forward charge for the charges, and 1 uV for the period means. A gap of 1 or less agrees. The script exits non-zero on a missing, empty, truncated or garbled raw file, on a vector that the deck did not save, on data shorter than two periods, and on a quantity that the deck did not print. It takes its window from the data and the 10 ms period, and never from the deck's printed times, so a deck that integrates over the wrong window is caught.

The test cases (tests/cases/main_post, made by its make_cases.py) are runs of the bench's own lines on the diode bridge of tests/test_main_bench.py at 250 steps a period. Each deck error below changes only what the deck prints, and the script checks that the raw vectors are unchanged:

| Case | Deck error | meas_gap |
|---|---|---|
| settled | none | 0.0065 |
| drifting (3 Hz current into VOUT, 16 periods) | none | 0.011 |
| doubled_reverse | reverse charge integrated twice over | 2.26 |
| half_window | last-period window cut to its second half | 4995 |
| swapped_sign | source current taken with the wrong sign | 1.0e7 |
| swapped_periods | the two period means exchanged, on the drifting run | 92 |

The doubled reverse charge only just passes 1, because the bridge takes back little charge. Its floor is 1e-7 of a forward charge that is about 1e5 times larger. tests/test_main_post.py also moves each quantity by 0.99 and 1.01 tolerances, and checks that the largest gap wins in either order. It integrates 1.5 V at 100 Hz into 1 kohm (sine_resistor.raw) over one period, on and off the time points, and gets the closed form of 11.25 uJ within 0.01 %.

### Step and options

The deck states a maximum step of a thousandth of a period (10 us) and a print step of a tenth of that. `signoff sim signoff/rectifier.toml main --schematic --samples 0 --at amplitude=2.0,3.0 --at steps_per_period=1000,10000` ran each corner at both amplitudes with the bench's step and one ten times finer. The finer step moved the efficiency by 0.001 points or less, the drop by 0.03 mV or less, the reverse share by 2.5e-7 points or less and the drift by 6.7e-5 points or less. Each is under a tenth of its margin (1.49 points, 2.6 mV, 0.2 points and 0.005 points). Because that command sets the amplitude by `--at`, its rows mix the two amplitudes, and it reports output_drop_2v0 as missed at 155.7 mV, which is the 3.0 V drop. The drop row holds at 2.0 V only.

Node A floats whenever every switch is off, so ngspice stops some runs with a timestep too small as MS turns on. `python3 benches/main/option_trial.py` (after `make build`) runs all 126 runs of `signoff sim signoff/rectifier.toml main --schematic` once for each candidate option set and writes benches/main/option_trial.md, from which this table is copied:

| Option set | Runs that stopped | Least efficiency (%) | Greatest drop (mV) | Greatest reverse share (%) | Most periods | Wall time (s) |
|---|---|---|---|---|---|---|
| `method=trap reltol=1e-4 rshunt=1e12 cshunt=100f` | 3 of 126: fast_amplitude_2.0_sample_17, typical_amplitude_2.0_sample_18, typical_amplitude_2.0_sample_40 | 94.8694 | 155.696 | 0.0695685 | 3 | 61 |
| `method=gear reltol=1e-4 rshunt=1e12 cshunt=100f` | 2 of 126: fast_amplitude_2.0_sample_2, fast_amplitude_2.0_sample_35 | 94.8686 | 155.668 | 0.000228493 | 3 | 63 |
| `method=gear reltol=1e-4 trtol=1 rshunt=1e12 cshunt=100f` (the bench's) | 0 of 126 | 94.8688 | 155.665 | 0.000228709 | 3 | 95 |
| `method=gear reltol=1e-4 rshunt=1e12 cshunt=200f` | 2 of 126: fast_amplitude_2.0_sample_40, typical_amplitude_2.0_sample_23 | 94.8608 | 155.669 | 0.016511 | 3 | 76 |
| `method=gear reltol=1e-4 rshunt=1e12 cshunt=300f` | 1 of 126: typical_amplitude_2.0_sample_39 | 94.8513 | 155.696 | 0.0616995 | 3 | 87 |
| `method=gear reltol=1e-4 rshunt=1e10 cshunt=100f` | 1 of 126: typical_amplitude_2.0_sample_4 | 94.8509 | 155.685 | 5.15251e-05 | 3 | 61 |

Only the bench's set, Gear with reltol 1e-4, trtol 1 and a 100 fF shunt, ran every run. Trapezoidal integration also gave a reverse share of 0.07 % in its worst run, and the 200 fF and 300 fF shunts 0.017 % and 0.062 %, against 0.00023 % with the bench's set. We take these as numerical artefacts at the floating node A, but have not traced them. The choice holds for these 126 runs only, with no retry. A run that stops on another corner, sample or netlist would need a new trial. The sizing's own runs (section Simulator options above) use the same set without trtol. The wall times are rough, because other runs shared the machine during the trial.

### Figures on the schematic

From `signoff sim signoff/rectifier.toml main --schematic`, which ran the three corners at 2.0 and 3.0 V and 40 mismatch samples at each corner at 2.0 V:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| efficiency at 2.0 V (%) | 95.259 | 94.893 | 95.565 | 80 or more |
| efficiency at 3.0 V (%) | 95.940 | 95.526 | 96.204 | 75 or more |
| drop at 2.0 V (mV) | 114.44 | 123.79 | 106.52 | 150 or less |
| drop at 3.0 V (mV, no row) | 139.82 | 155.66 | 129.37 | |
| reverse share at 2.0 V (%) | 0.00019947 | 0.00018932 | 0.00020914 | 2 or less |
| reverse share at 3.0 V (%) | 0.00022026 | 0.00021189 | 0.00022871 | |
| drift, largest of both amplitudes (%) | 5e-05 | 0 | 5e-05 | 0.05 or less |
| meas_gap at 2.0 V | 0.0033 | 0.0043 | 0.0039 | 1 or less |
| meas_gap at 3.0 V | 0.0087 | 0.0112 | 0.0051 | 1 or less |

| 40 samples at 2.0 V | tt | ss | ff |
|---|---|---|---|
| efficiency (%) | 95.232 to 95.292 | 94.869 to 94.924 | 95.534 to 95.601 |
| drop (mV) | 113.89 to 114.86 | 123.26 to 124.18 | 105.93 to 106.98 |
| reverse share (%) | 0.00019683 to 0.00020915 | 0.00018654 to 0.00020469 | 0.00020669 to 0.00021663 |
| drift (%) | 0 to 0.0007 | 0 to 0.0008 | 5e-05 to 0.00045 |

The worst reverse share over the samples is 0.00021663 % at ff, sample 11. The largest meas_gap over all 126 runs is 0.0112, at ss and 3.0 V. Every run settled in its first round of three periods, because the start table comes from settled runs of the same schematic. So efficiency_2v0, efficiency_3v0, output_drop_2v0, reverse_charge, reverse_charge_mc, settled and numpy_agreement are met on the schematic at all three corners. They stay in the pending list until the rectifier's layout exists and its extracted netlist meets them.

The reverse share is four orders of magnitude under its limit on this sine source. The piezo source, where the comparator's turn-off matters most, has no bench yet (section Turn-off while A is still above VOUT below). The drop at 2.0 V keeps 26 mV of margin at ss and 27 C. The sizing kept 15 mV at ss and 85 C for wiring and the comparator, and over the samples the drop spreads by about 1 mV.

### Run cost

One main run at tt and 2.0 V, a copy of the run folder that `signoff sim signoff/rectifier.toml main --schematic` left, run again with `taskset -c 0 ngspice -b run.sp` and signoff's .spiceinit on an otherwise idle machine, took 3.7 s three times (3.66, 3.73 and 3.68 s): 7665 time points (6088 accepted, 1577 rejected), 21877 iterations and 3 periods. The same run took 8.5 s on another machine of this kind in an earlier session, so the time varies by more than a factor of 2 between machines.

The user time of the whole rectifier specification on the schematic, each `signoff sim signoff/rectifier.toml BENCH --schematic` run under `time` on 8 cores:

| Bench | Runs | Wall time | User time (core-minutes) |
|---|---|---|---|
| main | 126 | 1 min 38 s | 12.5 |
| comparator | 123 | 27 s | 3.2 |
| comparator_delay | 3 | 3 s | 0.1 |
| all | | 2 min 8 s | 15.8 |

The main runs take about 6 s each in user time when 8 share the machine, against 3.7 s alone. The table's main run was made before the NumPy post script was added. With the post script the same command took 1 min 51 s and 10.4 core-minutes, while other runs shared the machine, so the post script adds little to the cost. If the user time carries over, the 2 cores of CI need about 8 minutes of wall time for the rectifier's simulations on the schematic. CI on 2 cores has not been run. The extracted main run has a budget of 12 s on one core. The schematic run takes 3.7 s here and 8.5 s on the slower machine, and the design review's timing of the schematic with all 160 switch fingers as separate devices took 15.7 s for three periods at a 10 us step. So the budget is not safe on a slow machine once extraction adds its resistors and capacitors. The first extracted run must be timed as soon as the layout exists, and the step check repeated on it.

### Planted faults

Three faults of the rectifier configuration are judged on the main bench. switch_width cuts MS to one 7 um finger (tests/faults/switch_width.patch) and is judged twice, on efficiency_2v0 and, as switch_width_drop, on output_drop_2v0. comparator_swap exchanges the comparator's anode and cathode in the active diode (tests/faults/comparator_swap.patch), which also moves the comparator's supply onto node A. MS then conducts for much of the time that VOUT is above node A, and the forward charge passes through MS's body diode. Their build is `make build/netlist/rectifier.spice`. The bench deck is not remade, because signoff puts the rectifier's schematic netlist ahead of the deck and ngspice ignores the deck's own copies of first_stage and active_diode as redefinitions.

Until the rectifier has a layout, signoff judges these faults on the schematic items (efficiency_2v0/schematic and so on), which pass on the clean design. `signoff run signoff/rectifier.toml --only faults` caught all three at every corner. The figures at 2.0 V, from that run and from `signoff sim signoff/rectifier.toml main --schematic --samples 0` on a patched copy of the project, which gave the same values:

| Figure at 2.0 V | tt | ss | ff | Row |
|---|---|---|---|---|
| efficiency, switch_width (%) | 69.89 | 68.35 | 71.38 | at least 80 |
| drop, switch_width (mV) | 672.6 | 703.3 | 641.0 | at most 150 |
| reverse share, comparator_swap (%) | 35.02 | 25.31 | 44.78 | at most 2 |
| periods run, switch_width | 9 | 9 | 12 | |
| periods run, comparator_swap | 6 | 16 | 9 | |

No faulted run stopped. The comparator_swap run at ss reached the cap of 16 periods with a drift of 0.124 %, so its figure is not settled, but the row fails at tt and ff on settled runs as well. Note that the cut switch still meets efficiency_3v0, with 76.04 % at ss against 75 %, so that row would not catch it.

The faults check, offset_sign included, took 10 min 15 s of wall time and 31.5 core-minutes of user time on 8 shared cores. The four faulted copies ran side by side in 82 to 223 s each. Most of the time went to the clean run of the whole specification, which signoff makes to see which items pass without the faults (530 s).

## Comparator

| Pin | Meaning |
|---|---|
| anode | node A, the switch's source |
| cathode | VOUT, the switch's drain and the comparator's supply |
| out | gate of MS: low turns MS on |
| VSS | ground |

### Turn-off while A is still above VOUT

The comparator must turn MS off while v(A) is still above v(VOUT). In other words, its trip point for a falling anode, referred to anode minus cathode, must be positive at every corner and over the 3-sigma input offset. A trip point a few mV below VOUT looks harmless on the main bench, but not on a source that delivers a current.

With the piezoelectric source model (125 uA peak at 200 Hz, 25 nF and 1 Mohm) the drop across an on switch of about 50 ohm is at most 6 to 7 mV. If the comparator releases MS only once A is 8 mV below VOUT, it never releases it at the current reversal. The cross-coupled first stage, now fed from VOUT, holds its state, and each half period takes back the charge of the one before. The second design review showed this with a schematic probe at the typical corner, which has since been removed. With the piezo source and the comparator releasing 8 mV below VOUT, the reverse charge in periods 2 and 3 was 104 % of the forward charge, and VOUT fell from 1.889 V to 1.558 V over ten periods, close to a bare RC decay of the load. The same offset on the main bench's sine source gave a reverse share of only 1.0 %, which the reverse_charge_mc row would pass. With no offset or an offset of the other sign the reverse charge was below 0.01 nC a period.

So the turn-off threshold is a design requirement of the comparator. Two project rows in the rectifier configuration hold it. comparator_trip is met on the extracted netlist of the comparator's layout (doc/comparator.md), and piezo_reverse stands in the pending list until the piezo bench exists. comparator_trip takes the trip point with its sign from the comparator bench over 40 samples at each corner and asks for mean minus 3 sigma above 0, and numpy_agreement_comparator checks that trip point against a NumPy recomputation of the raw sweep. piezo_reverse takes the reverse share on the piezo source over 40 samples at each corner, once while the source runs and once after it stops. Until the piezo bench is written, nothing in the repository runs the piezo case above.

### Static supply current

The comparator_current row bounds the worst static input state. A comparator whose output stage is an inverter draws its largest current when that inverter sits near its trip point, which is within about a millivolt of balance, and not at the three input states that the plan's comparator bench tries (anode at 0 V and at the supply plus and minus 100 mV). A comparator whose input transistors are driven at their sources also draws its bias through the cathode pin, which the storage node pays for as well.

The comparator bench therefore sweeps the anode from 0 V to the supply plus 100 mV, in steps of 0.1 mV or finer within 20 mV of balance, and prints the largest sum of the currents into its pins, which is the current that leaves through VSS. The second design review found this with a schematic probe that has since been removed (supply 2.0 V, 0.5 uA input bias, tt, ss and ff at 27 C). A common-gate input stage with a 1/1 um NMOS and 2/1 um PMOS inverter read 0.5 uA at all three of the plan's points (all of it through the cathode pin) but drew 5.1 to 8.9 uA through the two pins together about 1 mV above balance. With a 4/0.5 and 8/0.5 um inverter it drew 37 to 74 uA there. The comparator bench (benches/comparator) now does this sweep on our comparator, its post script recomputes the largest draw from the raw sweep, and the comparator_current and numpy_agreement_comparator rows judge the two. doc/comparator.md gives its figures.
