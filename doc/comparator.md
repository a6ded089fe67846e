# Comparator

The comparator drives the gate of the switch MS in the active diode. It compares the anode (node A, the source of MS) with the cathode (VOUT, the drain of MS), pulls its output low while the anode is above the cathode by up to 100 mV, the range that the comparator bench sweeps, and is supplied from the cathode, so it needs no supply pin of its own. With the anode a few hundred millivolts above the cathode, as in a start, the output fails high and MS is off (see Layout). Its schematic is cells/comparator.sch, which cells/comparator_schematic.py types out from the device table that sizing/comparator.py chose. layout/comparator.py draws its layout from the netlist of that schematic with aldlay's primitives, and the layout is signed off on its own in signoff/rectifier.toml before it goes into the active diode.

| Pin | Meaning |
|---|---|
| anode | node A, the source of MS |
| cathode | VOUT, the drain of MS and the comparator's supply |
| out | gate of MS, low while MS conducts |
| VSS | ground |

Every device is an sg13_hv_nmos or sg13_hv_pmos. The bias comes from MOS devices alone, and the cell holds no resistor, capacitor, diode or ideal source.

## How it works

The input stage is a common-gate PMOS pair. PC is a diode from the cathode, and PA has its source on the anode and its gate on PC's gate, so PA carries PC's current scaled by exp((V_anode - V_cathode) / U_T) while both are in weak inversion. Both input devices sit in one NWell on the cathode. Because PA is driven at its source with its gate and body held, its current follows the source voltage with the thermal voltage itself and not with the slope factor of the gate.

Each input device has an NMOS sink below it, built of 1/10 um units on one bias line. The anode side has nine units and the cathode side seven. At balance PA can only carry the seven units' current that PC sets, so the nine-unit sink holds the sense node low. The sense node goes high only once the anode is above the cathode by U_T ln(9/7), which is the built-in offset. A falling anode therefore releases MS while it is still a few millivolts above VOUT, which is what the comparator_trip row asks for (design review R11).

A keeper gives hysteresis. It is a starved inverter from the decision node back onto the sense node: while MS is on it sources half a unit into the sense node near the falling trip, and while MS is off it sinks three units. The trip points, anode minus cathode, are then

| Edge | Hand equation | Hand (mV) | Simulated, tt (mV) |
|---|---|---|---|
| falling anode, MS turns off | U_T ln((9 - 0.5) / 7) | 5.02 | 5.28 |
| rising anode, MS turns on | U_T ln((9 + 3) / 7) | 13.94 | 14.72 |

The rising trip is kept at about two and a half times the falling one. When MS opens, the anode jumps by the drop that the first stage no longer carries, and a smaller hysteresis would let MS close again at once.

The half unit flows only near the falling trip. While MS is on, PA is in triode and the sense node follows the anode, so once the anode is more than 23 mV above the cathode the sense node is above the cathode too, and KA and KP conduct the other way, from the sense node into the cathode. At 100 mV above the cathode this current is 43 nA. At 1 mV above the falling trip the keeper still sources 7.8 nA, half of the 15.6 nA unit, as the hand equation of the falling trip assumes. These figures are at tt and come from `benches/review/comparator_keeper/run`, which sweeps the anode down from 100 mV above the cathode on the schematic netlist with a 0 V source between KA and KP.

The sense node drives a current-starved inverter (IA and IB, starved by 16 PMOS and 2 NMOS units). Its current is bounded however long the sense node rests near its threshold, which is where a plain inverter would draw tens of microamps (design review R12). The keeper's sensing devices are an NMOS and a PMOS, so positive feedback starts as soon as the decision node leaves either rail, and the loop snaps over while that node is still near its rail. The two plain inverters of the driver (D1 and D2) therefore never see a mid-rail input in a static state. D2 (8/0.5 um PMOS, 4/0.5 um NMOS) drives the gate of MS.

The reference is a stack of seven 0.3/10 um PMOS with their gates at VSS, feeding the NMOS diode DN of eight units. The stack acts as one device of 70 um length with the whole supply across its gate, so it gives about 125 nA at 2.0 V and the unit current is 15.6 nA. SP and DP copy four units into a PMOS diode of eight units for the PMOS current sources, so a PMOS unit carries half a sink unit.

## Devices

| Group | Devices | Size (um) | Units of 1/10 um |
|---|---|---|---|
| reference stack | R1 to R7 | 0.3/10 each, in series | |
| NMOS bias diode | DN | 8/10 | 8 |
| PMOS bias | SP, DP | 4/10 NMOS, 8/10 PMOS | 4, 8 |
| input pair | PA, PC | 20/1, 2 fingers each | |
| sinks | SA (anode side), SC (cathode side) | 9/10, 7/10 | 9, 7 |
| starved inverter | IP, IA, IB, IN | 16/10, 0.5/0.5, 0.5/0.5, 2/10 | 16, 2 |
| keeper | KP, KA, KB, KN | 1/10, 0.5/0.5, 0.5/0.5, 3/10 | 1, 3 |
| driver | D1P, D1N, D2P, D2N | 1/0.5, 0.5/0.5, 8/0.5 (2 fingers), 4/0.5 | |

sizing/comparator.md lists every device with its current, and tests/test_comparator.py holds the schematic's netlist to sizing/comparator.json.

## Layout

![Layout of the comparator](comparator.png)

The picture is made by `make doc/comparator.png` from build/gds/comparator.gds. The cell is 223.9 by 48.3 um, 10821 um2 (the area_um2 figure of `signoff run signoff/rectifier.toml`). From the bottom up it holds:

| Row | Devices, left to right |
|---|---|
| NMOS | DN, IB, KB, D1N, IN, KN, SP, and D2N at the right edge |
| sinks | SA and SC in one centred row, AAAABBBBxBAABBAAA |
| channel | one Metal3 trunk for each of the 13 routed nets |
| PMOS | the stack R7 to R1, KP, IA, KA, D1P, the pair PA and PC (BxAAxB), DP, and D2P at the right edge |
| PMOS, upper | IP as two halves of 8 fingers, which LVS merges into the schematic's 16 |

An N-well ring on the cathode surrounds the PMOS rows under one NWell, and a P+ ring on VSS surrounds the cell, because the comparator will sit beside the switch arrays, whose terminals swing below VSS every half period. The anode, cathode and out pins are on Metal4 at the top edge, where the active diode will reach them, and VSS is the bottom side of the P+ ring. Every NMOS body is on VSS and every PMOS body on the cathode. Where a device's source is on its body net, a row of Via1 joins its body tie to its source bus. No cell of the kit is used.

Each device group is drawn by the primitive that its test cell signs off:

| Group | Devices | Primitive | Test cell |
|---|---|---|---|
| reference stack | R1 to R7, 0.3/10 um PMOS in series | series stack, `stack.draw_stack` | stack_phv_7 (the same seven units) |
| input pair | PA and PC, 20/1 um PMOS in 2 fingers each, PC a diode, one NWell on the cathode | common-gate pair, `cgpair.draw_common_gate`, BxAAxB | pair_phv_cg (the same devices) |
| sinks | SA and SC, 9 and 7 units of 1/10 um NMOS on nbias | ratio row, `ratio.draw_ratio`, AAAABBBBxBAABBAAA | ratio_nhv (the same devices, other line order) |
| NMOS bias and current sources | DN (8 units, diode), SP (4), IN (2), KN (3), 1/10 um units | multi-finger MOS, `mos.draw_mos` | mos_nhv_nf8_l10 (DN's size) |
| PMOS bias and current sources | DP (8 units, diode), IP (16, drawn as two of 8), KP (1), 1/10 um units | multi-finger MOS, `mos.draw_mos` | mos_phv_nf16_l10 (IP's size) |
| inverter and keeper switches | IA, KA (0.5/0.5 um PMOS), IB, KB (0.5/0.5 um NMOS) | multi-finger MOS, `mos.draw_mos` | mos_phv_w05, mos_nhv_w05 (the same size) |
| driver | D1P 1/0.5 um, D1N 0.5/0.5 um, D2P 8/0.5 um in 2 fingers, D2N 4/0.5 um | multi-finger MOS, `mos.draw_mos` | mos_nhv_w05 (D1N's size), mos_phv_w05 and mos_phv_nf8 (fingers of 0.5 and 2.5 um about D1P's 1 um and D2P's 4 um), mos_nhv_nf4 (fingers of 2.5 um for D2N's 4 um) |

The matched rows need dummies, so cells/comparator_schematic.py adds them to the schematic as off devices with their gate on their body: two 1/10 um units on the sense node and one on the gate node beside the sinks, and two 20/1 um devices from the gate node to the cathode and to the anode beside the pair. The dummy from the gate node to the anode has its gate on the cathode. It stays off while the anode is less than a threshold above the cathode. In a start the anode runs a few hundred millivolts above the cathode, and then it conducts, pulls the gate node up and turns PA off, so the output is high and MS is held off over that range.

### Placement

The pair sits in the middle of the cell. The upper IP row, the N-well ring and the P+ ring lie between it and the top edge, and it is 90 um from the output stage D2P and D2N at the right edge. The sink row is centred and ends 6 um short of D2N. `tests/test_comparator_layout.py` holds both matched groups at least 8 um from every cell edge, the pair at least 50 um and the sinks at least 5 um from the output stage.

The starved inverter, the keeper and the first inverter of the driver (IA, KA, D1P and IB, KB, D1N) sit beside and below the pair, because the sense and decide nodes are driven by tens of nanoamps and every femtofarad of their wiring slows the comparator. The anode and cathode reach the pair's two source lines on twin Metal4 wires from the pins. The cathode twin lands on the lower line, so the anode twin takes a Metal3 jog as long as the height between the two lines, and both are 22.875 um long (printed by `python layout/comparator.py NETLIST GDS`). `tests/test_comparator_layout.py` measures the twins in build/gds/comparator.gds along their centre lines, from the Via2 on each source line through the Metal3 and the Via3 up the straight Metal4 to the top edge, and holds them equal to the nanometre and to the printed length. A copy of the layout with either twin 5 nm or 1 um longer fails. The other connections of the cathode go through the router from its own pin.

### Routing

`route.Router` joins the placed primitives, which keep to Metal1 and Metal2 apart from the pair's Metal3 gate riser. Each net gets one horizontal Metal3 trunk in the channel between the NMOS and PMOS rows, and a vertical Metal4 branch runs from the trunk to each terminal, where a stack of vias lands on the terminal's metal. The router tries landings along the terminal, and along an extension of a gate bar, body tie or bus by up to 3 um, and takes the first one at which every shape it adds keeps Mn.b (M1.b on Metal1) from other nets and joins its own net without a notch. A long bus lands near the middle of its net's short terminals. The nets of the small switches and the out pin are routed first, because their terminals leave little room. `tests/test_route.py` checks the spacing and the connectivity of routed cells, a foreign line at exactly the space and 5 nm inside it, two nets on one column in both orders, a notch between branches of one net, the area of a trunk with one column, and a slot outside the channel.

The routed lengths, trunk and branches, are 81 um for sense, 83 um for decide and 18 um for the pair's gate, and the longest nets are VSS (297 um) and the cathode (241 um). On the extracted netlist the wiring adds 511 fF in all (the wiring_fF figure of `signoff run signoff/rectifier.toml`). Summed over the C elements of the netlist that `signoff sim signoff/rectifier.toml comparator` extracts, 47 fF are on the sense node, 19 fF on decide and 46 fF on the gate node.

### What the wiring does to the delay

Extraction makes the comparator about four times slower to turn MS off and three times slower to turn it on (the figures below). We measured where that comes from with `benches/review/comparator_delay_trials/run`. It draws variants of the layout by changing constants of the layout script in its own copy, extracts each with `signoff extract`, deletes capacitors from the extracted netlist where a trial asks for it, and runs the comparator_delay bench at tt on each through `signoff sim`. The whole run takes about 80 s on one core.

| Layout | Sense to gate (fF) | On sense (fF) | On decide (fF) | delay_off_us | delay_on_us |
|---|---|---|---|---|---|
| as built: sink lines DA, S, DB at 1 um | 4.94 | 46.60 | 18.66 | 1.27 | 1.65 |
| sink lines DA, S, DB at 2 um | 4.96 | 44.92 | 19.79 | 1.25 | 1.63 |
| sink lines DA, DB, S at Mn.e | 43.45 | 74.79 | 17.79 | 2.13 | 3.47 |
| D1P and D1N beside the output stage | 4.89 | 45.10 | 29.71 | 1.29 | 1.91 |
| as built, sense to gate deleted | 0 | 41.66 | 18.66 | 1.13 | 1.39 |
| as built, every capacitor on sense deleted | 0 | 0 | 17.66 | 0.39 | 0.79 |
| DA, DB, S at Mn.e, sense to gate deleted | 0 | 31.35 | 17.79 | 0.97 | 1.20 |
| DA, DB, S at Mn.e, every capacitor on sense deleted | 0 | 0 | 16.80 | 0.40 | 0.77 |

In the ratio row's default order, DA (sense) and DB (gate) run side by side at Mn.e over the whole 197.5 um of the sink row and couple by 43 fF. Because the gate node holds PA's gate, a falling sense node pulls the gate down and turns PA on harder against the sinks, so the off delay at tt is 2.13 us, and 0.97 us with that coupling deleted. The sink row therefore takes its lines in the order DA, S, DB at 1 um spacing (`lines` and `line_space` of `ratio.draw_ratio`), which gives 1.27 us. A 2 um spacing gains only 0.02 us more. With D1P and D1N beside the pair the decide node is routed in 83 um and not 188 um, which saves 0.02 us of the off delay and 0.27 us of the on delay. With every capacitor on the sense node deleted the off delay is 0.39 us, close to the schematic's 0.33 us, so what remains is the sense node's own wiring. Its drain line runs the 197.5 um of the sink row, against 81 um of routing, so a folded sink row is the next step for speed. The routed lengths and the length of the line are printed by the same run.

At 100 Hz and 2.0 V the input, and with it the anode, falls about 0.4 mV per microsecond near the end of a conduction (2 pi 100 Hz times 2 V times a cosine of about 0.3), so MS opens some 0.5 mV past a trip point of 5 mV and the delay costs no reverse current. At 10 kHz it falls a hundred times faster, so the 10 kHz stretch row (judged later on the highfreq bench) will see the slower extracted comparator.

## Operating point

At the typical corner and a 2.0 V supply, from the comparator bench's sweep (`signoff sim signoff/rectifier.toml comparator --schematic --corner typical`):

| Anode | Cathode pin (nA) | Anode pin (nA) | State |
|---|---|---|---|
| 0 V | 300 | 0 | MS off |
| 20 mV below the cathode | 300 | 54 | MS off |
| 100 mV above the cathode | 257 | 187 | MS on |
| at the rising trip, 14.7 mV above | 521 in all | | switching |

The largest current is drawn on the last static point before the rising trip. There PA already carries what the anode-side sink and the keeper's sink ask for, twelve units or about 190 nA from the anode pin, while the starved inverter (31 nA) and the keeper (47 nA) still conduct. The anode pin carries PA's branch, which is why the current row counts it (design review R23).

At 100 mV above the cathode the anode pin carries 187 nA and not the 133 nA of eight and a half units. PA feeds the anode-side sink, whose nine units draw 144 nA with their drain near the anode, and the 43 nA that the keeper returns to the cathode (`benches/review/comparator_keeper/run`).

## Sizing

sizing/comparator.py holds the hand equations and confirms them with ngspice runs of the same device table: the operating point, a sweep with 0.05 mV steps and the delay bench at tt, ss and ff, and 40 fixed-seed mismatch samples at each corner. It chooses the sink counts from the hand trip points: the falling trip as near 5 mV as whole units allow, within 4.5 to 6 mV, a rising trip of at least 2.5 times that, then the fewest units. We aim the falling trip at 5 mV because the trip's sigma over 40 samples is about 1 mV with the 20/1 um pair, so mean minus 3 sigma keeps about 2 mV, and because MS opens once its drop falls to the trip point, so a larger trip cuts conduction short. Run it from the repository root with PDK_ROOT set (`python3 sizing/comparator.py`, about 20 s on 8 cores). It rewrites sizing/comparator.json and sizing/comparator.md, and `python3 cells/comparator_schematic.py` then rewrites the schematic.

The hand falling trip (5.02 mV) is within 5 % of the simulated 5.28 mV, and tests/test_comparator.py runs that comparison on the built netlist within a fifth, so a factor of 2 or a wrong sign fails. The square-law estimate of the reference (123 nA) is within 2 % of the simulated 125 nA at tt. The hand off delay (0.28 us at tt, in sizing/comparator.md) is 15 % short of the simulated 0.33 us, and the on delay has no hand figure.

## The comparator bench

benches/comparator/comparator.sch is netlisted by `make build` to build/benches/comparator.spice. It holds the cathode at `{vout}`, loads out with the gate of MS (MLOAD, 140/0.5 um in 14 fingers, the size of MS in sizing/rectifier.json, to which tests/test_rectifier_timing.py holds both comparator benches), and drives the anode from a source that the control script sweeps. It sweeps the anode coarsely from 0 V to the supply plus 100 mV in 20 mV steps, then in 0.1 mV steps from 20 mV below to 30 mV above balance, upwards and downwards, and coarsely down again. The fine window reaches 30 mV above balance so that the rising trip of every sample lies in it (the highest of 120 samples was 16.65 mV), and every sweep starts outside the hysteresis band, so its first point has one state only. The run needs no rshunt. MLOAD has its source and drain on the cathode, so the coupling from node A into the gate of MS when MS opens is not in this bench, and the anode is never taken further than 100 mV above the cathode, where PA's source junction would start to conduct. The main bench sees the coupling. It starts from a settled storage node, so no bench of ours takes the anode far above the cathode.

benches/comparator_delay/comparator_delay.sch is the same circuit with a step source under the anode. It finds the two trip points with the fine sweeps and then steps the anode 10 mV past each in a transient. The delays are printed figures and no row, so they have their own bench, and the 120 mismatch samples of the rows run the sweeps alone.

The sweep bench prints the figures below, and the delay bench prints trip_mv, trip_rise_mv, delay_on_us and delay_off_us, the time from a step of the anode to 10 mV past the rising or falling trip point to out crossing half the supply.

| Figure | Meaning |
|---|---|
| supply_ua | largest sum of the cathode and anode pin currents over the four sweeps, the current that leaves through VSS |
| trip_mv | anode minus cathode where out crosses half the supply in the fine sweep down, with its sign |
| trip_rise_mv | the same in the fine sweep up |
| peak_draw_a, trip_v | the two quantities behind supply_ua and trip_mv, in A and V, for the post script |

The deck writes its four sweeps to comparator.raw in its run folder. benches/comparator/post.py reads it with our own raw reader (aldlay/raw.py), recomputes the largest drawn current and the interpolated falling crossing with NumPy, and prints meas_gap, the largest gap in units of its tolerance (1e-4 of the value plus 1 nA or 1 uV). It compares both the quantities (peak_draw_a, trip_v) and the judged figures (supply_ua, trip_mv). The deck reads both trip points off a vector of anode minus cathode with `meas ... find ... when`. meas keeps seven significant digits, so a crossing near 2 V less the cathode would carry up to 0.5 uV of rounding against the 1 uV floor. Taken that way, the worst gap of the 123 schematic runs was 0.027, against 0.00016 now (`signoff sim signoff/rectifier.toml comparator --schematic`).

The post script refuses a raw file whose sweeps run the wrong way or miss their span, and a fine sweep in which out switches other than once, which would mean that the state flipped where it should hold. It also holds the step of each sweep:

| Sweeps | Largest step | Steps held to it |
|---|---|---|
| fine, up and down | 0.1 mV | every step that reaches within 20 mV of balance, with either end inside the window or spanning it |
| coarse, up and down | 20 mV | every step |

The coarse limit is the bench's own step, so a coarser bench is refused. A step counts as soon as it reaches into the window, because fine sweeps that stepped 0.1 mV up to 2 mV above balance and then jumped to 22 mV matched their own deck (meas interpolates over the same jump), while the falling trip read 0.70 mV high and the peak current 14.5 % low (the comparator_hole case that tests/cases/comparator_raw.py writes).

Its tests (tests/test_comparator_post.py) use small decks of ideal elements whose answers are known by construction, written by tests/cases/comparator_raw.py. They plant a signed max, the rising edge in place of the falling one, a halved current, a left-out anode current and judged figures off in scale or sign, each of which must give a gap above 1. Three generated sweeps must be refused: the hole from 2 mV to 22 mV above balance, one step from 20 mV below to 30 mV above, and coarse sweeps of two points. Steps just inside and just past each limit (a jump from 20.1 mV and from 19.9 mV, at either side of the window, and coarse steps of 19.98 and 20.02 mV) are checked in both directions.

## Figures

All at 27 C and a 2.0 V supply. The extracted figures come from `signoff sim signoff/rectifier.toml comparator` and the schematic ones from the same command with `--schematic`. Each runs the nominal deck and 40 fixed-seed samples at each corner. The delays come from `signoff sim signoff/rectifier.toml comparator_delay`, with and without `--schematic`. They were made with MLOAD at 140/0.5 um, and with the earlier 400/1 um load they were up to 0.02 us longer. The means and sigmas of the samples are taken over the trip_mv that each sample's run printed.

| Figure | Extracted tt | ss | ff | Schematic tt | ss | ff | Limit |
|---|---|---|---|---|---|---|---|
| supply_ua, nominal (uA) | 0.521 | 0.462 | 0.583 | 0.521 | 0.462 | 0.583 | at most 1.0 |
| supply_ua, worst of 40 samples (uA) | 0.533 | 0.474 | 0.597 | 0.543 | 0.481 | 0.607 | |
| trip_mv, nominal (mV) | 5.25 | 5.25 | 5.35 | 5.25 | 5.25 | 5.35 | |
| trip_mv, mean of 40 samples (mV) | 4.82 | 4.78 | 4.86 | 5.27 | 5.23 | 5.32 | |
| trip_mv, sigma of 40 samples (mV) | 1.05 | 1.05 | 1.06 | 1.03 | 1.03 | 1.04 | |
| trip_mv, mean minus 3 sigma (mV) | 1.67 | 1.63 | 1.67 | 2.17 | 2.15 | 2.20 | above 0 |
| trip_rise_mv, nominal (mV) | 14.75 | 14.65 | 14.85 | 14.75 | 14.65 | 14.85 | |
| delay_on_us, nominal | 1.63 | 1.74 | 1.55 | 0.55 | 0.57 | 0.51 | printed |
| delay_off_us, nominal | 1.27 | 1.53 | 1.03 | 0.33 | 0.40 | 0.27 | printed |
| meas_gap, worst of 123 runs | 0.00014 | | | 0.00016 | | | at most 1 |

The three rows comparator_current, comparator_trip and numpy_agreement_comparator are met on the extracted netlist. The extraction adds capacitance only (`parasitics` is left at its default), so the nominal current and trip points do not move. The mean of the samples moves by -0.45 mV (tt and ss) and -0.46 mV (ff), under the 1 mV at which a shift would need a closer look. The extracted netlist holds one device for each finger, so the two runs draw their 40 samples over different device lists and see different sets of draws. The standard error of each mean is 1.05 mV over the square root of 40, 0.17 mV, so the shift is about two standard errors of the difference, and the sigmas agree within 2 %.

The rows on the extracted netlist took 37 s on 8 cores and 4.5 core-minutes of user time with the extraction, against the 5 core-minutes that the budget gives them. On the schematic they took 18 s and 2.1 core-minutes. One extracted sweep run takes 2.4 s on one core and one schematic run 1.2 s, because the extracted netlist has 85 devices (one for each finger) in place of 30. The delay transient takes another 1.7 s extracted, which is why it runs only on the three nominal decks of its own bench. Before that split the extracted rows cost 10.1 core-minutes.

The offset_sign fault (tests/faults/offset_sign.patch) exchanges the two sinks in the schematic, with their dummies, and makes the cathode side the sink row's A device in the layout script, so LVS still matches. The hand falling trip becomes U_T ln(6.5/9) = -8.4 mV. Its build is `make build/gds/comparator.gds`, which remakes the netlist and the layout. `signoff run signoff/rectifier.toml` caught it through comparator_trip on the extracted netlist of the faulted layout, which gave -12.15 mV at mean minus 3 sigma at fast. The fault took 43 s of that run on 8 cores, and the whole run 86 s and 9.7 core-minutes of user time.

## Other supplies and temperatures

The rows hold at a 2.0 V supply and 27 C only. The reference is a PMOS stack with its gates at VSS, so its current grows roughly with the square of the supply, and the built-in offset is U_T ln(8.5/7), so it grows with absolute temperature. Nominal runs of the schematic without mismatch (`signoff sim signoff/rectifier.toml comparator --schematic --samples 0 --at vout=1.8,3.0` and `--at temp=-40,85`, and the same for comparator_delay) gave:

| Condition | supply_ua, tt / ss / ff (uA) | trip_mv, tt (mV) | trip_rise_mv, tt (mV) | delay_off_us, tt |
|---|---|---|---|---|
| 1.8 V, 27 C | 0.382 / 0.335 / 0.433 | 5.15 | 14.55 | 0.43 |
| 2.0 V, 27 C | 0.521 / 0.462 / 0.583 | 5.25 | 14.75 | 0.33 |
| 3.0 V, 27 C | 1.474 / 1.351 / 1.596 | 5.65 | 16.15 | 0.15 |
| 2.0 V, -40 C | 0.649 / 0.572 / 0.728 | 4.25 | 11.95 | 0.25 |
| 2.0 V, 85 C | 0.446 / 0.398 / 0.497 | 6.15 | 17.25 | 0.39 |

At 3.0 V the comparator draws about 1.5 uA, three times as much as at 2.0 V. That is about 1 % of the 150 uA load current at 3.0 V, which the 3.0 V efficiency will carry, but it is no row yet. At -40 C the falling trip drops to about 4.2 mV, so with the sigma of 1.03 mV seen at 27 C mean minus 3 sigma would be near 1.1 mV. No mismatch samples were run at these conditions, and the extracted netlist was run at 2.0 V and 27 C only. Both belong to the crossings study.

## Speed and 10 kHz

The off delay is mostly the fall of the sense node. While MS conducts, PA is in triode and its drain sits near the anode, and at the falling trip the sense node has to fall by about one PMOS threshold before the starved inverter turns. The pull-down is the sink current minus what PA still carries, (9 - 0.5) u (1 - exp(-10 mV / U_T)), about 43 nA at 10 mV overdrive, and the simulated delays imply about 22 fF on the sense node at every corner (sizing/comparator.md). So the delay scales with the bias current and with the size of the input pair, whose channel hangs on the sense node while PA is in triode. The figures of this section are for the schematic. The layout adds about 47 fF of wiring to the sense node, and the extracted off delay is 1.27 us at tt (see Layout).

`benches/review/comparator_speed_trials/run` measures what was tried. It changes constants of sizing/comparator.py in its own copy, so each trial differs from the chosen table only as its row says, and the 80/4 and 40/2 um pairs keep the two fingers of the chosen one. Each device table goes through the sizing script's nominal sweep and delay bench at tt, its nominal sweep at ff, 40 fixed-seed mismatch samples of its sweep at tt, and the three 10 kHz decks of the timing run below at the 100 ns step. The run takes about 13 minutes on one core. These figures were made with the timing run's earlier decks, with 400/1 um MP1, MP2 and MS, 200/1 um MN1 and MN2 and a 100 ns maximum step, before the decks took their sizes from the sizing output.

| Change | delay off, tt (us) | 10 kHz reverse_pct, tt / ss / ff | Trip sigma, tt (mV) | Mean minus 3 sigma, tt (mV) | Worst static current, ff (uA) |
|---|---|---|---|---|---|
| first draft: 80/4 um pair, starved inverter of 2 units each side, 1/1 um switches | 2.38 | 20.76 / 23.62 / 18.54 | 0.58 | 3.03 | 0.554 |
| 80/4 um pair, 0.5/0.5 um switches, pull-up of the starved inverter 16 PMOS units | 0.75 | 3.10 / 4.07 / 2.21 | 0.57 | 3.62 | 0.582 |
| the same with five stack devices instead of seven (1.4 times the bias) | 0.58 | 1.78 / 2.51 / 1.30 | 0.69 | 3.33 | 0.815 |
| the same as the second row with a 40/2 um pair | 0.47 | 1.93 / 2.49 / 1.36 | 0.70 | 3.21 | 0.583 |
| the same with a 20/1 um pair (chosen) | 0.33 | 1.34 / 1.79 / 0.94 | 1.03 | 2.17 | 0.583 |

The 20/1 um pair reaches the 2 % of the stretch row at all three corners on this deck without more current, at the cost of a wider offset spread that still leaves 2.17 mV at mean minus 3 sigma. Five stack devices and the 40/2 um pair meet it at tt and ff but not at ss. An earlier, unkept run of the 40/2 um pair at ff stopped with "timestep too small" on node A. The kept run finishes at every corner, so that stop is not reproduced and the option set of the timing run is not known to fail anywhere. The figures with the present sizes and step are given under Timing run in the rectifier. The bias boost of the plan was not built, because the smaller pair was enough here.

## Timing run in the rectifier

benches/review/rectifier_timing/run puts a comparator netlist into the rectifier with every switch split into 10 um finger devices. It is driven by two antiphase half-amplitude sines whose midpoint is tied to ground through 1 Gohm, at 2.0 V amplitude, and loaded with 5 uF and 20 kohm. Each deck runs on one core. decks.py types out the decks and the finger instances from sizing/rectifier.json, so it must be run again whenever the sizing changes, and tests/test_rectifier_timing.py holds the committed decks to that file. The figures below were made with the sizing's 140/0.5 um MP1, MP2 and MS in 14 fingers and 80/0.5 um MN1 and MN2 in 8 fingers, 58 finger devices in all.

The run takes the comparator's schematic netlist (build/netlist/comparator.spice) unless it is given another with `--comparator NETLIST`, and any deck names after that. The laid-out comparator is run with

```
signoff extract signoff/rectifier.toml comparator
benches/review/rectifier_timing/run --comparator build/extracted/comparator.spice
```

The LVS netlist calls the kit devices as M lines, which become subcircuit calls. Magic's netlist already calls them with X and adds its capacitors as C lines. The run stops unless the netlist holds `.subckt comparator` with the pins anode, cathode, out and VSS in that order.

Each deck starts VOUT at the sizing's start value for its corner at 2.0 V. Those values are settled at 100 Hz, and at higher frequencies VOUT settles higher because it sags less between conductions. So the 1 kHz deck starts 6.8 mV and the 10 kHz decks 3.5 mV above them. The shifts were found at tt with the schematic comparator, from the drift of runs started 3 to 4 mV apart (the decks with their start edited, not kept). At 10 kHz a start 1 mV off drifts about 0.027 mV a period, and about three quarters of the error is still there after the ten periods, so drift_mv tells how far a run is from settled.

late_off_ns is the time for which MS is still on (its gate below half of VOUT) while A is below VOUT, averaged over the two conductions of the last period. It is the part of the comparator's off delay that costs reverse charge.

### 10 kHz

Ten periods at a 10 ns maximum step, made by the two commands above (decks trial_10khz, trial_10khz_ss and trial_10khz_ff) while four runs shared the machine:

| Corner | Comparator | reverse_pct | efficiency_pct | drop_mv | late_off_ns | drift_mv (mV a period) | Wall time (s) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 1.173 | 94.889 | 113.19 | 654 | 0.000 | 98.5 |
| ss | schematic | 1.497 | 94.532 | 122.59 | 772 | -0.018 | 101.1 |
| ff | schematic | 0.882 | 95.177 | 105.19 | 544 | 0.019 | 85.6 |
| tt | extracted | 4.859 | 94.457 | 114.33 | 1314 | -0.107 | 153.9 |
| ss | extracted | 5.981 | 94.009 | 123.79 | 1524 | -0.132 | 158.5 |
| ff | extracted | 3.878 | 94.801 | 106.28 | 1128 | -0.083 | 171.3 |

The schematic comparator meets the 2 % of the stretch row at every corner. The laid-out one misses it at every corner, and at ss it is three times the limit. With the extracted comparator MS stays on about twice as long after A falls below VOUT. More reverse charge settles VOUT lower, so the extracted runs still drift down and end about 3 to 5 mV above their settled VOUT (the drift divided by 0.027). At tt, runs of the extracted comparator started 4 mV apart ended 3.1 mV apart, and their share differed by about 0.05 points for each millivolt of VOUT. So the extracted shares read about 0.2 points high, which is small against their distance from 2 %.

The deck trial_10khz_5ns repeats tt at a 5 ns maximum step (`run trial_10khz_5ns`, with and without `--comparator`). The reverse share moved from 1.173 to 1.175 % with the schematic and from 4.859 to 4.861 % with the extracted comparator, and efficiency and drop by less than 0.001 points and 0.01 mV, so the 10 ns step is fine. These runs took 185.6 s and 301.2 s for 200342 and 200315 time points. The earlier decks at a 100 ns step read the share about 6 % low.

### 100 Hz and 1 kHz

The same two commands, at tt:

| Run | Comparator | Step, maximum step | Wall time (s) | Time points | efficiency_pct | drop_mv | reverse_pct | late_off_ns | drift_mv |
|---|---|---|---|---|---|---|---|---|---|
| 100 Hz, 3 periods | schematic | 1 us, 10 us | 5.7 | 3385 | 95.261 | 114.59 | 0.00012 | 0 | -0.061 |
| 100 Hz, 3 periods | schematic | 1 us, 1 us | 28.0 | 30293 | 95.266 | 114.50 | 0.00016 | 0 | 0.005 |
| 1 kHz, 10 periods | schematic | 100 ns, 1 us | 19.9 | 11168 | 95.227 | 109.91 | 0.0025 | 0 | -0.002 |
| 10 kHz, 10 periods | schematic | 10 ns, 10 ns | 98.5 | 100469 | 94.889 | 113.19 | 1.173 | 654 | 0.000 |
| 100 Hz, 3 periods | extracted | 1 us, 10 us | 9.6 | 3368 | 95.263 | 114.51 | 0.00014 | 0 | -0.001 |
| 100 Hz, 3 periods | extracted | 1 us, 1 us | 45.1 | 30228 | 95.265 | 114.47 | 0.00015 | 0 | -0.001 |
| 1 kHz, 10 periods | extracted | 100 ns, 1 us | 28.6 | 10975 | 95.202 | 110.11 | 0.0111 | 490 | -0.008 |
| 10 kHz, 10 periods | extracted | 10 ns, 10 ns | 153.9 | 100451 | 94.457 | 114.33 | 4.859 | 1314 | -0.107 |

The gate of MS crossed half of VOUT four times in the last period of every run, once on and once off in each half period. At 100 Hz the ten times finer step moves every figure by far less than a tenth of its margin, and the comparator's delay costs no reverse charge. At 1 kHz the extracted share is still small, but from starts a few millivolts apart it lay between 0.0025 and 0.011 %, with late_off_ns between 0 and 560 ns. The 1 us maximum step places the end of a conduction only to about a microsecond there, so the 1 kHz share is a rough figure.

The wall times vary with the load on the machine. The 1 kHz schematic deck took 13.9 s in an earlier run from another start, also beside three other runs. Most of the time goes into evaluating the finger devices. The extracted comparator's 85 devices and 81 capacitors make a run 1.4 to 1.7 times slower than the schematic's 30 devices. With 58 fingers the 100 Hz run at 10 us takes 5.7 s, against 15.7 s with the 160 fingers of the earlier sizes.

The option set is `.option method=gear rshunt=1e12 cshunt=10f`. With the default trapezoidal integration the input current rings from point to point while node A floats, which the main bench's option trial shows as a larger reverse share and stopped runs (Rectifier design notes, section Step and options). A larger shunt slows the comparator's high-impedance nodes, so the decks keep 10 fF.

The stretch row itself is judged later on the highfreq bench, at every corner, with its own step check.
