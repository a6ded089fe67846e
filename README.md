# aldlay

aldlay is a Python library of layout primitives (klayout.db) for the 3.3 V sg13_hv MOS devices of IHP SG13G2, and the two-stage full-wave rectifier that is built from them for the storage node of a vibration-powered sensor tag. Every layout is drawn by a KLayout Python script that calls aldlay, and every cell has an xschem schematic that LVS holds it to.

## Use

```
make            # build every view, then sign off both configurations
make test       # build, run the pytest suite, then sign off
```

`make build` only builds (one target per file, for example `make build/gds/mos_nhv_nf4.gds`), and `make signoff` only signs off. Both install the Python packages first, into `.venv`. `PDK_ROOT` must name the folder that holds the `ihp-sg13g2` kit, and `.ci/run` stops with a message where it does not.

A device is drawn into a klayout.db cell in a few lines. Sizes are in micrometres, the database unit is 1 nm, and the GDS goes wherever `draw.write` is told (the layout scripts write to `build/gds/`):

```python
from aldlay import draw, mos

layout = draw.new_layout()
cell = layout.create_cell("nmos_example")
mos.draw_mos(cell, "sg13_hv_nmos", width=10, length=0.45, fingers=4, straps="both")
draw.write(layout, "build/gds/nmos_example.gds")
```

Run it with the project's interpreter from the repository root, for example `PYTHONPATH=. .venv/bin/python example.py`. The cell holds the device with its gate straps, its P+ body tie and the labelled terminals D, G, S and B. A parameter outside its limit, or a string, NaN or infinity in place of a number, raises ValueError that names the parameter and the limit.

| Primitive | Function | Design notes |
|---|---|---|
| Multi-finger MOS | `mos.draw_mos` | doc/mos.md |
| Switch array | `switch.draw_switch` | doc/switch_array.md |
| Series stack | `stack.draw_stack` | doc/mos.md |
| Common-centroid pair and current mirror | `pair.draw_pair`, `mirror.draw_mirror` | doc/matching.md |
| Ratio row of unequal unit counts, in one row or folded into three, and common-gate pair | `ratio.draw_ratio`, `ratio.draw_folded`, `cgpair.draw_common_gate` | doc/matching.md |
| P+ and N-well guard ring | `ring.draw_ring`, `ring.body_ring` | doc/guard_ring.md |
| Routing of a cell assembled from primitives (sizes in nm) | `route.Router` | doc/route.md |

## Adding a cell

A cell has three parts, and its name is the same in all of them:

1. Its schematic, `cells/CELL.sch`, drawn in xschem with the kit's symbols. `make build/netlist/CELL.spice` netlists it for LVS with `set lvs_netlist 1; set top_subckt 1`, so the netlist is one `.subckt CELL` whose ports are the schematic's pins. Give a multi-finger device its finger count as `ng` and leave `m` at 1. LVS merges parallel fingers and compares their summed width within 1 %, and ngspice can drop an `m` on a subcircuit of our own, which is repeated as instances instead.
2. Its layout script, `layout/CELL.py`, run as `python layout/CELL.py NETLIST GDS`. It reads every size from the netlist (each primitive has a `from_netlist`), draws with aldlay and writes the GDS with `draw.write`. The labels must carry the schematic's pin names. `make build/gds/CELL.gds` builds it.
3. Its entry in `signoff/primitives.toml`: the name in `cells` of `[library]`, and a `[[cell]]` table only where it needs more than the defaults, for example `parasitics = "rc"`. Add the name to `PRIMITIVE_CELLS` in the Makefile too, so that `make build` and `make rings` include it, and give it `RINGS_CELL` there if it holds closed guard rings.

`make build` then `signoff run signoff/primitives.toml` judge the new cell in drc, lvs and pex together with the others.

`make test` also measures the matched test cells with `python -m aldlay.centroid GDS NET NET --limit 5`, which prints the centroid of each net's gate area and their distance in nm, and fails above the limit.

It then runs `make rings`, the ring check `python -m aldlay.ringcheck GDS --rings N [--ring-pitch UM]` on every primitive test cell and the comparator. The check prints a line for each guard ring and body tie strip, and fails on a ring that is not closed, a contact gap longer than the pitch that the tie is drawn at (0.34 um for tie strips, and the ring pitch for ring sides, 0.36 um unless `RING_PITCH_cell` in the Makefile gives another) or than 1 um, a tie without contacts, a tie that no metal joins to a labelled pin, Activ without a gate that is no tie of its region (N+ outside NWell or P+ inside it), or a number of closed rings other than N. `make rings RING_CELLS=ring_p_nmos` checks one cell.

After the rings it runs `make kitrules`, our own measurement of two kit rules on every built layout, `python -m aldlay.rules GDS...`. For each cell it prints the worst distance from the N+ area outside NWell to a contacted P+ tie (LU.b, at most 20 um) and the least space beside a wide line on each metal (M1.e and M1.f, M2.e to M5.f, TM2.bR), each with its rule value and margin, and it fails on a violation or on a layout that it cannot read. doc/kit_rules.md gives the method. The kit's own deck still runs these rules in sign-off.

`make doc/CELL.png` draws a picture of a built layout for its note with `python -m aldlay.picture GDS PNG [--width PIXELS] [--cell NAME]`. It takes its colours from the kit's KLayout layer properties, shows only the labels of the cell itself, and is 1600 pixels wide by default with the height following the cell's outline. The picture is committed next to the note. Neither `make build` nor `make test` makes it.

## The rectifier's blocks

The rectifier's blocks are sized by scripts before they are drawn. So far the comparator is built (doc/comparator.md). `python3 sizing/comparator.py` chooses its sizes from hand equations, confirms them with ngspice runs and writes sizing/comparator.json and sizing/comparator.md. `python3 cells/comparator_schematic.py` types out cells/comparator.sch from the JSON file, with the off devices that the layout's matched rows add, and a test holds the built netlist to it. layout/comparator.py draws the comparator from that netlist with the primitives above inside a P+ ring, places them in rows and joins them with `route.Router`, which gives each net a Metal3 trunk in a channel and Metal4 branches down to the terminals.

Its bench, benches/comparator, sweeps the anode through balance and prints the comparator's current and trip points, and benches/comparator/post.py recomputes two of them from the bench's raw file with our own reader, aldlay/raw.py. benches/comparator_delay gives the delays into the gate of MS. `signoff sim signoff/rectifier.toml comparator` runs the bench on the extracted netlist at every corner with 40 mismatch samples, and `--schematic` runs it on the schematic.

The rest of the rectifier has schematics but no layout yet. `python3 sizing/rectifier.py` (after `make build/netlist/comparator.spice`) sizes the first stage and MS against the output drop at ss and 85 C, with a hand model and ngspice runs of the rectifier with the comparator's schematic, and writes sizing/rectifier.json and sizing/rectifier.md (doc/rectifier.md explains the choice). `python3 cells/rectifier_schematics.py` types out cells/first_stage.sch, cells/active_diode.sch and cells/rectifier.sch, with the symbols of the two stages, from the device table in sizing/rectifier.json. It stops with an error on a table that lacks one of MP1, MP2, MN1, MN2 and MS or puts a device in the wrong cell. The same script writes the rectifier's own symbol, cells/rectifier.sym, for the testbenches. The rectifier's netlist is remade whenever the schematic or symbol of a cell inside it changes.

The main bench, benches/main, drives the rectifier from a floating 100 Hz sine and loads VOUT with 5 uF and 20 kohm. It starts VOUT from a start table that `python3 benches/main/start_table.py` types into the schematic from sizing/rectifier.json, runs until the period-mean VOUT has settled (at most 16 periods), and prints efficiency, drop, reverse share and drift with the energies and charges they are made of. Its post script, benches/main/post.py, integrates those energies and charges again from the bench's raw file with NumPy and prints meas_gap, and `python3 tests/cases/main_post/make_cases.py` (after `make build`) remakes the script's test cases. `signoff sim signoff/rectifier.toml main --schematic` runs it on the schematic at every corner, at 2.0 and 3.0 V and with 40 mismatch samples at 2.0 V. `python3 benches/main/option_trial.py` (after `make build`) repeats those runs for each candidate simulator option set and writes benches/main/option_trial.md. doc/rectifier.md gives the bench's figures and run cost.

## Sign-off

The sign-off is the `signoff` command, a required tool that must be on the PATH. `make signoff` runs `signoff run signoff/primitives.toml` and `signoff run signoff/rectifier.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off.

A run that ends `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`, the one list of what is not met or not built yet. `make test` and `.ci/run` exit 0 on SIGNOFF OPEN, so a green CI run means that nothing failed outside that list, not that the design is signed off. Any other verdict makes them fail.

## Requirements

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- xschem, ngspice, KLayout, Magic and netgen
- `signoff`
- Python 3.11 with venv; make and patch

The Python packages are pinned in `pyproject.toml` (klayout 0.30.14, numpy 2.4.6, pytest 9.2.0) and installed from the package index into `.venv`. The layout scripts run in `.venv`, so they draw with klayout 0.30.14. `signoff` runs the kit's DRC deck in the machine's own `klayout` program, a separate install (`klayout -v` gives 0.30.8 on the CI machine).

## Layout

| Folder | Contents |
|---|---|
| aldlay/ | The library: kit layers and rules, drawing helpers, the primitives, the centroid and ring checks, the kit-rule measurement, our raw-file reader and `python -m aldlay.netcap NETLIST --cell NAME [--report report.json]`, which prints an extracted netlist's wiring capacitance per net and its total against signoff's wiring_fF (within 2 %) |
| cells/ | xschem schematics and symbols of the test cells, the comparator and the rectifier's stages, and the scripts that type out the regular ones |
| layout/ | One KLayout Python script per top cell, writing build/gds/CELL.gds |
| benches/ | xschem testbenches, netlisted to decks in build/benches/ (`ron`, the switch on-resistance, `pair` and `mirror`, the offset and error of the matched cells, `comparator` and `comparator_delay`, and `main`, the rectifier on a 100 Hz sine). benches/review holds the probes and timing runs of the design review and the comparator note (each folder has a `run` script, and the note names its command and run time), which run outside CI |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, test inputs (cases/), and deliberate test bugs (faults/) |
| doc/ | Design notes and the design review table |

Built files go to build/ and are never committed.
