Design review
=============

The plan was reviewed three times, first before most of the design existed and last once the switch arrays and the matched cells had landed, and every finding changed it. This table keeps each finding with the case that shows it, how serious it is, what we did about it, and the test, run or open item that covers it today. A finding whose part is not built yet is held by the pending rows named in its last column, and those rows stand in ``signoff/pending`` until the part exists.

Severity is high where a binding row, a sign-off verdict or CI would come out wrong, medium where a figure or check would be weaker than the specification asks, and low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. A planted fault had no build that could catch it
     - A patch to the ring generator lands in a copy that still holds the clean GDS, so the ring check reads the old layout and passes. With ``make`` as the build, the copy runs sign-off inside itself and the fault ends as a failed build, which is no catch.
     - high
     - ``make build`` and its one-file targets only build, and ``make signoff`` only signs off. Each fault names the narrowest target that remakes what its patch touches.
     - ``tests/test_faults.py`` holds every fault build to build/gds or build/netlist targets and checks with ``make -n`` that none of them signs off. In ``signoff run signoff/primitives.toml`` finger_width was caught by lvs, cut_spacing by drc, and ring_side, which rebuilds only ring_p_nmos, by the ring check run as ``make rings RING_CELLS=ring_p_nmos``. ``tests/test_ring.py`` applies the ring_side patch to a copy and expects the check to report the open ring.
   * - R2. The switch_width fault could still pass efficiency_2v0
     - The faulted output settles near 1.49 V, but a bench that starts it at the clean 1.87 V reads 81 to 87 % after a few periods. A strong MS of about 60 ohm cut twentyfold still gives about 84 % when settled.
     - high
     - Every transient bench settles by count, up to 16 periods, until the period-mean change is under a quarter of the settled limit. The same patch gets a second entry on output_drop_2v0. The sizing script reports what the cut does, and the design is never weakened so that the fault shows.
     - The main bench (``benches/main/main.sch``) settles by count in rounds of three periods from the sizing's start table, up to 16 periods, and prints its periods. ``tests/test_main_bench.py`` runs it on a diode bridge: a start 1.2 V off settles by restarts, and a run that never settles stops at 16 periods and still prints. The sizing report gives the cut switch 69.9 % and 672.6 mV at typical and 2.0 V (``doc/rectifier.md``). Both entries are planted with ``tests/faults/switch_width.patch`` and judged on the schematic until the layout exists. ``signoff run signoff/rectifier.toml --only faults`` caught switch_width by efficiency_2v0 at 68.35 % and switch_width_drop by output_drop_2v0 at 703.3 mV, both at ss, and every faulted run settled within 12 periods (Rectifier design notes, section Planted faults).
   * - R3. The NumPy agreement rows could not fail on small figures
     - reverse_pct (0.005 to 0.02 %) and drift_pct (about 0.002 %) lie under a floor of 0.01 points, so a doubled reverse integral or two swapped periods still gave a gap under 1.
     - high
     - The post script compares the quantities behind the figures (energies, charges and signed period means) at 0.01 % with floors of 1e-7 of the input energy or forward charge and 1 uV. Its tests plant each of the four errors and expect a gap above 1.
     - ``benches/main/post.py`` integrates the main bench's quantities from its raw file with ``aldlay/raw.py``. ``tests/test_main_post.py`` runs it on stand-in runs in which the deck doubles the reverse integral (gap 2.26), cuts the window to half a period (4995), takes the source current with the wrong sign (1.0e7) and exchanges the two period means on a drifting run (92). A quantity moved by 1.01 tolerances gives a gap above 1 and one moved by 0.99 does not. On the schematic the largest gap over 126 runs was 0.0112 (``signoff sim signoff/rectifier.toml main --schematic``). ``rectifier:spec:numpy_agreement`` stays open until the extracted layout meets it.
   * - R4. The first landing would have failed CI
     - The locked list's bare ``primitives:*`` and ``rectifier:*`` rows cover nothing in sign-off, so every missing bench failed the run, and ``make`` asked for a rectifier configuration that did not exist.
     - high
     - The pending list has one row for each failing item, and the rectifier configuration exists from the first landing with its include and a cell that has no layout.
     - ``.ci/run`` on a clean clone ends both sign-off runs in SIGNOFF OPEN, with every failing item listed.
   * - R5. Releases and out-of-reach rows could not work as written
     - model_tracking is a binding release-3 row, so a release-2 ``--release`` run fails on it. The project cannot add ``out_of_reach`` to a locked row, because a second row of that name is refused and the copy must equal the lock.
     - medium
     - Releases are stages of the work, and the first tag waits for an empty pending list. Three attempts at an unreachable row are recorded in doc/attempts/, and ``out_of_reach`` is then added to the locked row outside the project.
     - ``rectifier:spec:model_tracking`` and ``unbuilt:later:power_on_reset`` keep the list from emptying before release 3 and the later blocks. No row is out of reach yet.
   * - R6. Bare NMOS test cells would fail latch-up DRC
     - mos_nhv_nf4, pair_nhv_cc and switch_nhv_400 had no P+ tie, so LU.b fires, and the bulk pin had no metal to carry its LVS label.
     - high
     - The MOS primitive draws its own body tie (P+ for the NMOS, N+ in the NWell for the PMOS) with a labelled Metal1 terminal, and refuses a finger width that puts diffusion beyond LU.a or LU.b.
     - ``tests/test_mos.py`` (the tie tests and the finger width limit), and drc for both MOS cells, both switch arrays and pair_nhv_cc in ``signoff run signoff/primitives.toml``. The switch arrays repeat the tied row, so every row has its own tie, and the pair has a tie strip beyond the gate lines of each of its two rows.
   * - R7. CI could not end within 60 minutes on 2 cores
     - About 150 main-run equivalents at an estimated 25 to 50 s each on the extracted netlist come to about 80 minutes on 2 cores.
     - high
     - Budgets are stated in core-minutes, the main run must cost 12 s or less on one core, decks save only the vectors that the figures use, and the first extracted transient is timed in step 2. CI prints the time of each stage.
     - ``.ci/run`` prints each stage's time. ``benches/review/switch_timing/run`` timed three periods of the extracted switch_phv_400 (40 devices, 318 resistors) on one core at 1.46 s with a 10 us maximum step and 0.17 s with 100 us. Scaled to about 240 instances, the rectifier would need about 9 s for three periods at 10 us, so the main run fits its 12 s only with a carefully chosen step (``doc/switch_array.md``). On the schematic one main run took 3.7 s on one core (7665 time points, 3 periods, 10 us maximum step), and the rectifier's three benches took 15.8 core-minutes of user time for 252 runs (``signoff sim signoff/rectifier.toml BENCH --schematic``, ``doc/rectifier.md``). The same main run took 8.5 s on a slower machine of this kind, so the extracted run's 12 s is not assured. CI has not been run on a 2-core machine.
   * - R8. The output drop margin was gone before layout
     - Arrays that just meet the switch rows (115, 115 and 29 ohm) give about 150 mV with an ideal comparator at the slow corner, before wiring and the real comparator's offset and delay.
     - high
     - A sizing script sizes the rectifier for 135 mV or less on the schematic at the slow corner. It prefers shorter channels to wider devices and takes the margin mainly from the first stage, because a strong MS turns comparator offset into reverse current.
     - ``sizing/rectifier.py`` chose MP1 and MP2 of 140/0.5 um, MN1 and MN2 of 80/0.5 um and MS of 140/0.5 um, with MS never stronger than a first-stage PMOS, and gives 123.8 mV at ss and 27 C on the schematic with the real comparator. ``tests/test_rectifier_sizing.py`` holds its hand model to a closed-form peak detector and its hand check to 20 %. The main bench gives 123.79 mV at the slow corner and 2.0 V on the schematic, and at most 124.18 mV over 40 samples there (``signoff sim signoff/rectifier.toml main --schematic``). ``rectifier:spec:output_drop_2v0`` stays open until the extracted layout meets it. The extracted 400/2 arrays add 0.33 ohm of wiring each (``doc/switch_array.md``). A path of three arrays then gains about 1 ohm on about 259 ohm, which scales the 150 mV above by roughly 0.6 mV, small against the 15 mV kept for wiring and the real comparator.
   * - R9. The stretch benches would print unsettled figures
     - The output time constant is about 5 periods at 1 kHz, 50 at 10 kHz and 24 on the piezo model, so a start from the 100 Hz value is far from steady state. A 50 mV start error moves the piezo efficiency by about 3 points.
     - medium
     - Each bench has its own start table from the sizing script and the same counted settling, and each has a binding NumPy agreement row.
     - ``unbuilt:bench:piezo``, ``unbuilt:bench:highfreq``, ``unbuilt:bench:coldstart`` and ``rectifier:spec:numpy_agreement_piezo``.
   * - R10. The piezo efficiency row cannot tell a dead comparator
     - Equation 1 at the rectifier pins gives roughly 70 % through the switch's body diode alone, above the 60 % stretch limit. The 63.3 % of the transmission-gate paper comes from RMS input values and is not comparable.
     - medium
     - The bench also prints the output power as a share of what the source model delivers into a matched load. The design notes say that the row does not discriminate, and the datasheet never puts it beside the paper's figure.
     - ``unbuilt:bench:piezo`` and ``unbuilt:view:datasheet``.
   * - R11. A comparator offset can hold MS on for good with a current source
     - On the piezo model an on MS of about 50 ohm drops at most 7 mV, so a comparator that releases only 8 mV below VOUT never releases at the current reversal. The schematic probe gave 104 % reverse charge and VOUT fell from 1.89 to 1.56 V, while the sine source with the same offset gave 1.0 %, which reverse_charge_mc passes.
     - high
     - The trip point for a falling anode, referred to anode minus cathode, must be positive at mean minus 3 sigma over 40 samples at every corner. The piezo bench runs mismatch samples and a source that stops.
     - The comparator's sinks give a built-in offset (doc/comparator.md). The comparator bench ``benches/comparator/comparator.sch`` prints the falling trip with its sign, and its post script ``benches/comparator/post.py`` recomputes it from the raw sweep, both judged by ``signoff sim signoff/rectifier.toml comparator``. With ``--schematic`` and 40 samples at each corner it gave a falling trip of 2.15 mV or more at mean minus 3 sigma. ``tests/test_comparator.py`` holds the hand trip point to a simulation of the schematic within a fifth, and ``tests/test_comparator_post.py`` expects a gap above 1 when the rising edge is taken for the falling one. On the extracted netlist of the comparator's layout (``layout/comparator.py``, ``signoff sim signoff/rectifier.toml comparator``) it gave 1.63 mV or more, so comparator_trip and numpy_agreement_comparator are met and have left the pending list. The piezo source case itself was shown only by the review's probe, which has since been removed, and ``rectifier:spec:piezo_reverse`` and ``unbuilt:bench:piezo:offset_samples`` hold it open until the piezo bench exists.
   * - R12. The comparator current bench missed the worst static state and the cathode pin
     - A common-gate input stage of 0.5 uA read 0.5 uA at the three planned input states but drew 5.1 to 74 uA about 1 mV above balance, where its inverter sits at its trip point. Its bias came through the cathode pin, not the supply pin.
     - high
     - The bench sweeps the anode through balance in steps of 0.1 mV or finer and prints the largest sum of the supply and cathode pin currents.
     - The comparator bench ``benches/comparator/comparator.sch`` sweeps the anode coarsely from 0 V to the supply plus 100 mV and in 0.1 mV steps from 20 mV below to 30 mV above balance, up and down, and its post script ``benches/comparator/post.py`` recomputes the largest draw over all four sweeps, both judged by ``signoff sim signoff/rectifier.toml comparator``. On the schematic its worst static current was 0.462 to 0.583 uA over tt, ss and ff and at most 0.607 uA over 40 samples (``signoff sim signoff/rectifier.toml comparator --schematic``). ``tests/test_comparator_post.py`` refuses a sweep that misses its span or steps more than 0.1 mV near balance and expects a gap above 1 from a figure that reads part of the sweep. ``tests/test_comparator.py`` holds the schematic to its sizing devices. On the extracted netlist of the layout the worst static current is the same 0.583 uA nominal and 0.597 uA over 40 samples, so comparator_current is met and has left the pending list (doc/comparator.md).
   * - R13. The kit-rule measurement and the review table were missing from the plan
     - The specification asks for our own measurement of LU.b and the wide-line spacing rules and for this table, and no step of the plan built either.
     - medium
     - Step 5 of the order of work builds the two-rule script with its planted cases. The review table is kept here, with a severity for each finding.
     - ``tests/test_design_review.py`` reads this table. The script is ``aldlay/rules.py``, which ``make kitrules`` runs on every built layout in CI. ``tests/test_rules.py`` draws its planted cases and holds the rule values read from the kit's table to the specification's.
   * - R14. comparator_trip could pass a comparator whose trip point is negative
     - With its sinks exchanged the comparator trips at -2.1 mV (sigma 0.49 mV). Printed as a magnitude, mean minus 3 sigma is +0.63 mV and the row passes, while the piezo source then gives 2.41 % reverse charge with VOUT still falling.
     - high
     - Only a figure held by a lone maximum is printed as a magnitude, so trip_mv keeps its sign. The offset_sign fault exchanges the sinks and must fail comparator_trip, and piezo_reverse is a binding project row.
     - The bench prints trip_mv with its sign. The offset_sign fault (``tests/faults/offset_sign.patch``) exchanges the sinks in the schematic and in ``layout/comparator.py``, so LVS still matches, and in ``signoff run signoff/rectifier.toml`` comparator_trip failed on the faulted layout's extracted netlist (-12.15 mV at mean minus 3 sigma at fast), so the fault was caught. ``tests/test_comparator.py`` shows that the exchanged sinks turn the hand falling trip negative. ``rectifier:spec:piezo_reverse`` is still open.
   * - R15. The comparator bench's figures had no second computation
     - ngspice reports a source's delivered current as negative, so a ``max`` over it returns the smallest draw. On a sweep with 0.25 uA static and a 10 uA peak it read -0.25 uA, which passes as a magnitude. A rising edge taken for the falling one would give a wrong trip point.
     - high
     - The bench writes its raw vectors, and a NumPy post script recomputes the largest current magnitude and the falling crossing and prints meas_gap. Its tests plant a signed max, a swapped edge and a halved current.
     - ``benches/comparator/post.py`` with our raw reader ``aldlay/raw.py``. ``tests/test_comparator_post.py`` plants a signed max, the rising edge, a halved current, a left-out anode current and judged figures off in scale or sign, and expects a gap above 1. It fails on missing, truncated and garbled raw files, on sweeps that miss their span, on a fine step over 0.1 mV that reaches into 20 mV of balance, on a coarse step over 20 mV, and on a fine sweep that switches more than once. The deck reads its trip points off anode minus cathode, so no large values are subtracted. The largest gap over 123 runs was 0.00016 on the schematic and 0.00014 on the extracted netlist (``signoff sim signoff/rectifier.toml comparator`` with and without ``--schematic``), so numpy_agreement_comparator is met.
   * - R16. The main-run budget could not be estimated as planned
     - Without a maximum step ngspice caps the step at the print step. Three periods of a 160-finger schematic took 0.94 s at a 100 us step and 35 s at 1 us, and a gate held low gives only about 470 time points, far fewer than the comparator's edges make. A uniform 0.1 mV sweep took 8.6 s, about 35 core-minutes over 123 runs.
     - medium
     - Every transient deck states its step and maximum step and shows once that a ten times finer step moves its figures by less than a tenth of their margin. Step 6 times three periods of the rectifier schematic with the real comparator and split switches. The comparator sweep is coarse with a fine window around balance, budgeted at 5 core-minutes.
     - ``benches/review/rectifier_timing/run`` times three periods of the rectifier schematic with this comparator and all 160 switch fingers as devices on one core (typical, 2.0 V, ``tran 1u 30m 0 10u``, gear, rshunt 1e12, cshunt 10 fF): 15.7 s and 3338 time points, over the 12 s of the budget, with 13.3 s of the 14.7 s analysis in evaluating the finger devices. A ten times finer maximum step moved the efficiency by less than 0.001 points, the drop by 0.02 mV and reverse_pct by 0.0001 points (doc/comparator.md). The comparator bench's 123 runs took 5.4 core-minutes of user time on a shared machine, over the 5 budgeted, and 3.2 core-minutes on another machine of this kind. The main bench states a 10 us maximum step. Each corner at 2.0 and 3.0 V with a ten times finer step moved the efficiency by 0.001 points or less, the drop by 0.03 mV or less and the reverse share by 2.5e-7 points or less, under a tenth of each margin. Its schematic run took 3.7 s on one core (``doc/rectifier.md``). The budget of the extracted run stays open with ``unbuilt:rectifier:rectifier``.
   * - R17. The LU.b measurement could miss a worst point inside the area
     - The kit's deck flags an N+ area only when no part of it is within 20 um of a tie. A 41 by 41 um area in a closed ring at 0.5 um passes it with its centre 21 um from the ring, and a script that looks only at vertices and edge points reports 0.5 um.
     - medium
     - The script takes the worst point of the whole area. Its tests add ringed squares whose centre is 20.01 and 19.99 um from the ring and a three-tie case whose worst point is inside.
     - ``tests/test_rules.py``: the ringed squares at 20.01 and 19.99 um, the three-tie case with its worst point at the centre, 15 um from each tie, the worst point halfway between two ties, and a comparison with a 40 nm grid. The kit's deck passed the 20.01 um ringed square while our script fails it (doc/kit_rules.md).
   * - R18. Buses sized from RMS current left no peak for the cuts
     - The sizing output gave only average and RMS currents, while ``draw_switch`` has one ``peak_current`` for bars, straps and cuts. A cold start at 3.0 V drives about 9 mA through the storage capacitor at 100 Hz and up to about 26 mA through fast 400/1 and 200/1 devices at the crest or at 10 kHz. With that peak a 400/1 array of 20 fingers a row is refused (22.8 mA on ten 1.14 um straps), and with the RMS figure its cuts are checked at only about 1 mA.
     - high
     - The sizing output also gives each large device's largest drain current over cold starts from 0 V at 3.0 V, 100 Hz and 10 kHz at the fast corner. The switch generator will take the RMS current for bars and straps and the peak current for contacts and vias.
     - sizing/rectifier.json gives each large device's mean and RMS current at 3.0 V and ff and its largest over four cold starts at 100 Hz and 10 kHz (21.4 mA in MN2, 13.75 mA in MS). ``unbuilt:rectifier:rectifier`` holds the layout that will use them. ``draw_switch`` still takes one ``peak_current`` for all three, which the test arrays leave at its default of 15 mA. ``switch.peak_capacity`` gives the largest peak current that an array accepts before it is drawn, and ``tests/test_switch.py`` holds it for the 400/2 arrays at 42.8 mA in two rows, with 42.81 mA refused.
   * - R19. The switch_width fault could not be built once the layout follows it
     - The patch cuts MS twentyfold in the schematic, and the layout script then draws 20 um of switch with the clean design's peak current. The generator refuses 6 mA on 20 drain contacts, so the fault's build fails and counts as no catch.
     - high
     - The patch also divides MS's currents in the sizing output by twenty, so the faulted copy draws.
     - ``tests/faults/switch_width.patch`` sets MS to one 7 um finger in the sizing output as in the schematic and divides its mean, RMS and largest currents there by twenty. No layout reads them yet, so the faulted copy has not been drawn: ``unbuilt:rectifier:rectifier``.
   * - R20. Sizing for 135 mV at the slow corner left the slow and hot crossing over the drop row
     - The path loses about 14 mV more at ss and 85 C, so a point sized to 135 mV at ss and 27 C gives about 149 mV there on the schematic, and about 164 mV with the 15 mV kept for wiring and the comparator.
     - high
     - The sizing target is 135 mV or less at ss and 85 C on the schematic.
     - ``sizing/rectifier.py`` sizes for 135 mV or less at ss and 85 C and gives 133.6 mV there (136.3 mV by hand). ``unbuilt:study:crossings``.
   * - R21. The tie-contact check missed a tie whose metal is cut
     - In switch_nhv_400 each row's tie reaches the body bus through one Metal1 stub. Without it the contacts keep their pitch, LU.b still counts the tie and LVS sees one substrate net, so the row's body hangs on the substrate.
     - medium
     - The ring check judges every tie strip as it judges a ring side. It reports a strip without contacts, a largest contact gap over the tie pitch of 0.34 um (one lost contact) or over 1 um, and a strip whose metal reaches no labelled pin.
     - ``tests/test_ringcheck.py`` removes the stub of each row of switch_nhv_400 in turn, and every contact of each body tie of pair_nhv_cc in turn, and expects exactly that strip to be reported. It also draws two strips with unequal gaps in both orders, a gap at the pitch and 5 nm over it, and a lost contact on each side of a ring. ``make rings`` runs the check on every primitive test cell, and all of them pass.
   * - R22. Two drafted items were days of work
     - The comparator layout needed series stacks, sinks of unequal whole counts on one gate, a PMOS pair in its own NWell and the guard rings, then LVS of about 60 devices and 243 extracted sweeps. The rectifier item held the sizing sweeps with the real comparator, three schematics, the settling bench and 126 runs.
     - low
     - The comparator's layout waits for the guard rings and is split into the primitive extensions it needs and the layout with its rows and fault. The rectifier is split into the sizing with its schematics, the main bench with its rows, and the NumPy integration with the faults.
     - The primitive extensions are built: ``tests/test_stack.py``, ``tests/test_ratio.py`` and ``tests/test_cgpair.py``, and the test cells stack_phv_7, ratio_nhv and pair_phv_cg with the plain devices at the comparator's sizes in ``signoff/primitives.toml``. The comparator's layout is built too (``layout/comparator.py``, ``tests/test_comparator_layout.py``). The rectifier's sizing and its three schematics are built (``sizing/rectifier.py``, ``cells/rectifier_schematics.py``). The main bench and its NumPy check are built too (``benches/main/main.sch``, ``benches/main/post.py``, ``tests/test_main_bench.py``, ``tests/test_main_post.py``). Still open: ``unbuilt:rectifier:rectifier``, the layout of the rectifier.
   * - R23. The comparator current row left out the anode pin
     - In a common-gate input stage the anode-side device takes its branch current from the anode, about 0.1 uA in the 10 kHz study. A bench that sums only the supply and cathode pins passes a comparator that draws 0.95 uA there and 0.1 uA from the anode, 1.05 uA in all from the harvester.
     - high
     - supply_ua sums the supply, cathode and anode pin currents, which is the current that leaves through VSS.
     - supply_ua is the largest sum of the cathode and anode pin currents. The comparator has no supply pin apart from its cathode, so this is the whole current that leaves through VSS. ``tests/test_comparator_post.py`` has a case whose largest draw is set by the anode current alone. The row is met on the extracted netlist, 0.583 uA at ff.
   * - R24. The comparator post script let a hole in the fine sweep through
     - The post script checked only the steps whose two ends lie within 20 mV of balance. A sweep that went up in 0.1 mV steps to 2 mV above balance and then jumped to 22 mV passed with meas_gap 0, a falling trip 0.7 mV high and a peak current 15 % low, and one step from 20 mV below to 30 mV above passed too.
     - high
     - Every fine step that reaches into the 20 mV window is held to 0.1 mV, and the coarse sweeps are held to their span and to the bench's 20 mV step.
     - ``tests/test_comparator_post.py`` refuses three sweeps written by ``tests/cases/comparator_raw.py``: the fine sweep holed from 2 mV to 22 mV above balance (which agrees with its deck while its trip reads 0.70 mV high and its peak 14.5 % low), one step from 20 mV below to 30 mV above, and coarse sweeps of two points. It also checks jumps from 20.1 and 19.9 mV on either side of the window and coarse steps of 19.98 and 20.02 mV, in both directions. Every one of the 123 runs of ``signoff sim signoff/rectifier.toml comparator`` meets the new checks.
   * - R25. The tie-contact check took its pitch from the contacts it found
     - With the middle one of mos_nhv_w05's three tie contacts removed, the two left set a pitch of 0.68 um, which their 0.52 um gap met, so nothing was reported, although the primitive draws that tie at 0.34 um.
     - high
     - Every tie strip is judged against the tie pitch that the primitives draw with (Cnt.a plus Cnt.b, 0.34 um), and every ring side against the ring pitch (0.36 um, or ``--ring-pitch``). The fixed 1 um limit stays.
     - ``tests/test_ringcheck.py`` removes the middle tie contact of mos_nhv_w05 in its own copy of the layout (and each end contact, and both ends) and expects "largest gap 0.520 um on the strip over the 0.340 um tie pitch", with exit code 1. It checks that the tie contacts of six primitives step exactly by the pitch that the check uses, a gap at each pitch and 5 nm past it, and two strips and two rings over the pitch by unequal amounts in both orders. ``make rings`` passes on every built cell.
