# aldlay

aldlay is a Python library of layout primitives (klayout.db) for the 3.3 V sg13_hv MOS devices of IHP SG13G2, and the two-stage full-wave rectifier that is built from them for the storage node of a vibration-powered sensor tag. Every layout is drawn by a KLayout Python script that calls aldlay, and every cell has an xschem schematic that LVS holds it to.

## Use

```
make            # build every view, then sign off both configurations
make test       # build, run the pytest suite, then sign off
```

`make build` only builds (one target per file, for example `make build/gds/mos_nhv_nf4.gds`), and `make signoff` only signs off. Both install the Python packages first, into `.venv`.

## Sign-off

The sign-off is the `signoff` command, a required tool that must be on the PATH. `make signoff` runs `signoff run signoff/primitives.toml` and `signoff run signoff/rectifier.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`, the one list of what is not met or not built yet.

## Requirements

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- xschem, ngspice, KLayout, Magic and netgen
- `signoff`
- Python 3.11 with venv; make and patch

## Layout

| Folder | Contents |
|---|---|
| aldlay/ | The library: kit layers and rules, drawing helpers, the primitives |
| cells/ | xschem schematics of the test cells |
| layout/ | One KLayout Python script per top cell, writing build/gds/CELL.gds |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, test inputs (cases/), and deliberate test bugs (faults/) |
| docs/ | Design notes and the review table |

Built files go to build/ and are never committed.
