import copy
import importlib.util
import json
import subprocess
from pathlib import Path

import pytest

from aldlay import netlist

ROOT = Path(__file__).resolve().parent.parent
SIZES = json.loads((ROOT / "sizing/rectifier.json").read_text())["devices"]

spec = importlib.util.spec_from_file_location("rectifier_schematics", ROOT / "cells/rectifier_schematics.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def subcircuits(path):
    """Ports and instances of every subcircuit in an xschem netlist: {name: (ports, {instance: nets})}."""
    cells, current = {}, None
    for line in netlist._lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = cells[words[1]] = (tuple(words[2:]), {})
        elif head == ".ends":
            current = None
        elif current is None or head[0] not in "mx":
            raise AssertionError(f"{path}: unexpected line {line!r}")
        else:
            current[1][words[0]] = tuple(words[1:])
    return cells


# schematics against the sizing

@pytest.mark.parametrize("path", generator.files(SIZES))
def test_committed_file_is_what_the_generator_types_out(path):
    assert (ROOT / path).read_text() == generator.files(SIZES)[path]


@pytest.mark.parametrize("cell", ["first_stage", "active_diode"])
def test_netlist_holds_the_sizing_devices(cell):
    devices = netlist.read_cell(ROOT / f"build/netlist/{cell}.spice", cell)
    table = {f"M{name}": entry for name, entry in SIZES.items() if entry["cell"] == cell}
    assert set(devices) == set(table) | ({"xcomparator"} if cell == "active_diode" else set())
    for name, entry in table.items():
        device = devices[name]
        assert device.model == entry["model"], name
        assert device.nets == (entry["drain"], entry["gate"], entry["source"], entry["body"]), name
        assert (device.width, device.length, device.fingers) == \
            (entry["width_um"], entry["length_um"], entry["fingers"]), name


def test_rectifier_wires_its_two_stages_and_the_comparator():
    cells = subcircuits(ROOT / "build/netlist/rectifier.spice")
    ports, instances = cells["rectifier"]
    assert ports == ("IN1", "IN2", "VOUT", "VSS")
    assert {nets[-1] for nets in instances.values()} == {"first_stage", "active_diode"} and len(instances) == 2

    def wiring(cell, instances):
        [nets] = [nets for nets in instances.values() if nets[-1] == cell]
        return dict(zip(cells[cell][0], nets[:-1], strict=True))

    assert wiring("first_stage", instances) == {"IN1": "IN1", "IN2": "IN2", "A": "A", "VSS": "VSS"}
    assert wiring("active_diode", instances) == {"A": "A", "VOUT": "VOUT", "VSS": "VSS"}
    assert wiring("comparator", cells["active_diode"][1]) == {"anode": "A", "cathode": "VOUT", "out": "gate", "VSS": "VSS"}


def test_rectifier_netlist_follows_its_sub_cells():
    done = subprocess.run(["make", "-pnq", "build/netlist/rectifier.spice"], cwd=ROOT, capture_output=True, text=True)
    [line] = [line for line in done.stdout.splitlines() if line.startswith("build/netlist/rectifier.spice:")]
    assert set(line.split()[1:]) == {f"cells/{cell}.{kind}" for cell in ("first_stage", "active_diode", "comparator")
                                     for kind in ("sch", "sym")} | {"cells/rectifier.sch"}


# generator on altered tables

def test_wider_switch_changes_the_active_diode():
    table = copy.deepcopy(SIZES)
    table["MS"]["fingers"] += 1
    table["MS"]["width_um"] += 10
    assert generator.active_diode(table) != generator.active_diode(SIZES)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("MN2"), "has no MN2"),
    (lambda table: table.update(MX=table["MS"]), "MX, which the rectifier does not have"),
    (lambda table: table["MS"].update(cell="first_stage"), "MS is in cell 'first_stage'"),
    (lambda table: table["MP1"].pop("fingers"), "MP1 has no fingers"),
    (lambda table: table["MN1"].update(model="sg13_lv_nmos"), "MN1 has model 'sg13_lv_nmos'"),
    (lambda table: table["MP2"].update(gate="gate"), "MP2 has nets \\['gate'\\]"),
])
def test_generator_refuses_a_wrong_table(change, message):
    table = copy.deepcopy(SIZES)
    change(table)
    with pytest.raises(generator.SizingError, match=message):
        generator.files(table)
