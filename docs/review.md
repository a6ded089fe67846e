# Review table

Each finding of the design review of the plan is listed with what covers it in the project. A finding whose step has not come yet names that step and the pending row that holds it open.

## First review of the plan (R1 to R10)

| Finding | Covered by | State |
|---|---|---|
| R1. Planted faults had no usable build | Each `[[fault]]` names the make targets of the GDS files that its patch touches (signoff/primitives.toml). tests/test_faults.py checks that every build names only build/gds or build/netlist targets, and that `make -n` of them runs no sign-off. In `signoff run signoff/primitives.toml` both faults were caught: finger_width by lvs (W 10.14 against 10 um) and cut_spacing by drc (Cnt.f). | covered |
| R2. The switch_width fault could pass efficiency_2v0 | Step 6, with counted settling of the main bench (step 5) and the second entry on output_drop_2v0. | open: unbuilt:fault:switch_width, unbuilt:fault:switch_width_drop |
| R3. The NumPy agreement check could not fail for small figures | Step 5, the post script and its tests. | open: unbuilt:check:numpy_integration |
| R4. The first landing would fail CI | signoff/pending lists one row for each failing item, and signoff/rectifier.toml exists with its include and a rectifier cell that has no layout. The CI run of this landing ends SIGNOFF OPEN for both configurations. | covered |
| R5. Releases and out-of-reach rows could not work as written | The pending list holds every part not built yet under `unbuilt:`, so no release is cut while it has rows. No row is out of reach yet, and docs/attempts/ does not exist yet. | in force |
| R6. Bare NMOS test cells would fail latch-up DRC | The MOS primitive draws its own body tie (P+ for the NMOS, N+ in the NWell for the PMOS) with a labelled terminal on Metal1, and refuses a finger width that would put diffusion beyond LU.a or LU.b. Both test cells pass the kit's DRC deck, and the limit probe's widest fingers passed it too (MOS design notes, limit probe). | covered |
| R7. CI could not end within 60 minutes on a 2-core machine | Step 2 times the first extracted transient. CI prints the time of each stage from this landing on. | open: timing run in step 2 |
| R8. The output drop margin was gone before layout | Step 5, the sizing script. | open: unbuilt:rectifier:sizing |
| R9. The stretch benches would print unsettled figures | Step 7, with each bench's own start table. | open: unbuilt:bench:piezo, unbuilt:bench:highfreq |
| R10. The piezo efficiency row cannot tell a dead comparator | Step 7 (the bench prints the share of the matched-load power) and release 3 (the datasheet). | open: unbuilt:bench:piezo, unbuilt:view:datasheet |

## Second review of the plan

Two cases were found by reading the plan and the specification. Each was checked with the shortest simulation that shows it, on schematic-level probes with a behavioural comparator (benches/review), because the comparator is not built yet. Both held for the plan. Their requirements are written into the rectifier design notes, and their rows stand in the pending list until the comparator and its benches exist.

| Case | What the probe showed | Covered by | State |
|---|---|---|---|
| 1. A comparator offset can hold the switch on for good with a piezoelectric source, while every binding row passes | With the release threshold 8 mV below VOUT, MS stayed on through the current reversals of the piezo source, and the reverse charge reached 104 % of the forward charge (comparator_offset, deck piezo_offset_pos). The main bench's sine source with the same offset gave 1.0 % (deck bench_offset_pos), which reverse_charge_mc passes. | The comparator must release MS while A is still above VOUT, over 3-sigma offset and all corners, checked with mismatch samples on the piezo source and a source that stops (rectifier design notes, comparator). | open: unbuilt:rectifier:comparator:turn_off_above_vout, unbuilt:bench:piezo:offset_samples |
| 2. The comparator current bench misses the worst input state and any current drawn through the cathode pin | A common-gate input stage read 0.5 uA at the plan's three input states but drew 5.1 to 74 uA about 1 mV above balance, depending on the inverter (comparator_current, tt, ss and ff). | The bench sweeps the anode finely through balance and prints the largest sum of the supply and cathode pin currents (rectifier design notes, comparator). | open: unbuilt:bench:comparator:anode_sweep |
