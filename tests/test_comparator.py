import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from aldlay import netlist

ROOT = Path(__file__).resolve().parent.parent
SIZES = json.loads((ROOT / "sizing/comparator.json").read_text())
NETLIST = ROOT / "build/netlist/comparator.spice"

spec = importlib.util.spec_from_file_location("comparator_sizing", ROOT / "sizing/comparator.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


# schematic against the sizing

def generator():
    spec = importlib.util.spec_from_file_location("comparator_schematic", ROOT / "cells/comparator_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_schematic_holds_the_sizing_devices_and_the_layout_dummies():
    devices = netlist.read_cell(NETLIST, "comparator")
    table = SIZES["devices"] | generator().dummies(SIZES["devices"])
    assert set(devices) == {f"MM{name}" for name in table}
    for name, entry in table.items():
        device = devices[f"MM{name}"]
        assert device.model == entry["model"], name
        assert device.nets == (entry["drain"], entry["gate"], entry["source"], entry["body"]), name
        assert (device.width, device.length, device.fingers) == \
            (entry["width_um"], entry["length_um"], entry["fingers"]), name


def test_schematic_is_what_its_generator_types_out():
    assert (ROOT / "cells/comparator.sch").read_text() == generator().schematic(SIZES["devices"])


def test_dummies_are_off_and_sized_as_the_rows_draw_them():
    table = generator().dummies(SIZES["devices"])
    assert {name: (entry["drain"], entry["gate"], entry["source"], entry["body"], entry["width_um"], entry["fingers"])
            for name, entry in table.items()} == {
        "XSA": ("sense", "VSS", "VSS", "VSS", 2.0, 2),
        "XSC": ("gate", "VSS", "VSS", "VSS", 1.0, 1),
        "XPC": ("gate", "cathode", "cathode", "cathode", 20.0, 2),
        "XPA": ("gate", "cathode", "anode", "cathode", 20.0, 2),
    }


def test_report_is_what_the_script_writes_from_its_figures():
    assert (ROOT / "sizing/comparator.md").read_text() == sizing.report(SIZES, sizing.candidates())


def test_sizing_table_is_what_the_script_chooses():
    choice = sizing.choose(sizing.candidates())
    assert choice == SIZES["choice"]
    assert sizing.devices(choice) == SIZES["devices"]


# hand equations

def test_exchanged_sinks_give_a_negative_falling_trip():
    fall, rise = sizing.hand_trips(9, 7, 3)
    swapped_fall, swapped_rise = sizing.hand_trips(7, 9, 3)
    assert fall > 0 and swapped_fall < 0
    assert rise > fall and swapped_rise > swapped_fall


def test_choice_keeps_the_falling_trip_in_its_window():
    low, high = sizing.FALL_WINDOW_MV
    rows = [dict(row, fall_mv=value) for row, value in
            zip([SIZES["choice"]] * 4, (low - 0.01, low, high, high + 0.01))]
    for row in rows:
        row["rise_mv"] = 10 * row["fall_mv"]
    assert sizing.choose(rows[1:3])["fall_mv"] in (low, high)
    with pytest.raises(SystemExit):
        sizing.choose([rows[0], rows[3]])


def test_choice_asks_a_rising_trip_of_two_and_a_half_falling_trips():
    row = dict(SIZES["choice"], fall_mv=5.0)
    assert sizing.choose([dict(row, rise_mv=12.5)])
    with pytest.raises(SystemExit):
        sizing.choose([dict(row, rise_mv=12.49)])


def test_choice_takes_the_fewest_units_among_equal_trips():
    row = dict(SIZES["choice"], fall_mv=5.0, rise_mv=14.0)
    fewer, more = dict(row, units=17), dict(row, units=19)
    assert sizing.choose([fewer, more]) is fewer
    assert sizing.choose([more, fewer]) is fewer


def test_hand_falling_trip_within_a_fifth_of_the_simulated_one(tmp_path):
    """One nominal sweep of the schematic netlist at the typical corner."""
    assert shutil.which("ngspice")
    (tmp_path / "comparator.spice").write_text(NETLIST.read_text().replace("\nMM", "\nXMM"))
    values = sizing.simulate(sizing.sweep_deck("tt"), tmp_path)
    hand = SIZES["hand"]["fall_mv"]
    assert sizing.agrees(values["fall_mv"], hand), (values["fall_mv"], hand)


@pytest.mark.parametrize("ratio, agrees", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False),
                                           (-1.0, False), (2.0, False), (0.5, False)])
def test_hand_agreement_ends_at_a_fifth(ratio, agrees):
    assert sizing.agrees(ratio * 5.0, 5.0) == agrees
    assert sizing.agrees(ratio * -5.0, -5.0) == agrees
