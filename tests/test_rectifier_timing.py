import copy
import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/review/rectifier_timing"
SIZING = json.loads((ROOT / "sizing/rectifier.json").read_text())

spec = importlib.util.spec_from_file_location("rectifier_timing_decks", BENCH / "decks.py")
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)


def sizing(**devices):
    table = copy.deepcopy(SIZING)
    for name, changes in devices.items():
        table["devices"][name].update(changes)
    return table


# generated files against the sizing

def test_committed_decks_are_what_the_generator_writes_from_the_sizing():
    for name, text in decks.files(SIZING).items():
        assert (BENCH / name).read_text() == text, name


def test_sizes_and_nets_land_in_the_finger_lines():
    text = decks.switches(decks.switch_table(sizing(MS=dict(width_um=30.0, length_um=0.7, fingers=3))))
    lines = [line for line in text.splitlines() if line.startswith("XMS_")]
    assert lines == [f"XMS_0{index} vout gate a vout sg13_hv_pmos w=10u l=0.7u ng=1 m=1" for index in (1, 2, 3)]
    assert "XMN1_08 in1 in2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1" in text
    assert "XMN1_09" not in text


def test_each_deck_starts_at_its_corner_and_10khz_runs_at_10ns():
    table = sizing()
    table["start_vout"] = {"tt": {"2.0": 1.8}, "ss": {"2.0": 1.7}, "ff": {"2.0": 1.9}}
    texts = decks.decks(decks.starts(table))
    for name, _, corner, frequency, _, _, maximum_step in decks.DECKS:
        assert f".lib cornerMOShv.lib mos_{corner}\n" in texts[name]
        start = table["start_vout"][corner]["2.0"] + decks.START_SHIFT[frequency]
        assert f".ic v(vout)={start:.6g} " in texts[name]
        if frequency == 10000:
            assert maximum_step <= 10e-9 and re.search(r"^tran \S+ \S+ 0 (10|5)n$", texts[name], re.MULTILINE)
    assert {corner for _, _, corner, frequency, _, _, maximum_step in decks.DECKS
            if frequency == 10000 and maximum_step == 10e-9} == {"tt", "ss", "ff"}


def test_comparator_load_of_the_benches_is_the_size_of_ms():
    ms = SIZING["devices"]["MS"]
    for bench in ("benches/comparator/comparator.sch", "benches/comparator_delay/comparator_delay.sch"):
        load = re.search(r"\{name=MLOAD\nl=(\S+)u\nw=(\S+)u\nng=(\d+)\n", (ROOT / bench).read_text())
        assert load, bench
        assert (float(load[2]), float(load[1]), int(load[3])) == \
            (ms["width_um"], ms["length_um"], ms["fingers"]), bench


# garbled sizing

def test_missing_device_fails():
    table = sizing()
    del table["devices"]["MN2"]
    with pytest.raises(decks.SizingError, match="no MN2"):
        decks.switch_table(table)


@pytest.mark.parametrize("changes", [
    dict(width_um="140u"), dict(width_um=0), dict(width_um=-140.0), dict(width_um=float("nan")),
    dict(length_um=None), dict(length_um=True), dict(fingers=2.5), dict(fingers=0), dict(model="nokit_pmos"),
    dict(drain="B"),
])
def test_garbled_device_value_fails(changes):
    with pytest.raises(decks.SizingError):
        decks.switch_table(sizing(MS=changes))


def test_smallest_sizes_pass():
    table = decks.switch_table(sizing(MS=dict(width_um=1e-3, length_um=1e-3, fingers=1)))
    assert table["MS"]["fingers"] == 1


@pytest.mark.parametrize("start, message", [
    ({"tt": {"2.0": 1.9}, "ss": {"2.0": 1.9}}, "no ff"),
    ({"tt": {"2.0": 1.9}, "ss": {"3.0": 2.8}, "ff": {"2.0": 1.9}}, "no ss"),
    ({"tt": {"2.0": "1.9"}, "ss": {"2.0": 1.9}, "ff": {"2.0": 1.9}}, "not a positive number"),
    ({"tt": {"2.0": 2.0}, "ss": {"2.0": 1.9}, "ff": {"2.0": 1.9}}, "not under the amplitude"),
    ({"tt": 1.9, "ss": {"2.0": 1.9}, "ff": {"2.0": 1.9}}, "no tt"),
])
def test_missing_or_garbled_start_fails(start, message):
    with pytest.raises(decks.SizingError, match=message):
        decks.starts(sizing() | {"start_vout": start})


def test_start_just_under_the_amplitude_passes():
    start = {corner: {"2.0": 1.9999} for corner in decks.CORNERS}
    assert decks.starts(sizing() | {"start_vout": start})["ss"] == 1.9999


def test_script_fails_on_a_garbled_file_and_writes_nothing(tmp_path):
    path = tmp_path / "rectifier.json"
    path.write_text('{"devices": ')
    before = {name: (BENCH / name).read_text() for name in decks.files(SIZING)}
    result = subprocess.run([sys.executable, str(BENCH / "decks.py"), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert {name: (BENCH / name).read_text() for name in before} == before


# comparator netlist

LVS = """\
.subckt comparator anode cathode out VSS
MMPA gate cathode anode cathode sg13_hv_pmos w=20u l=1u ng=2 m=1
.ends
"""
EXTRACTED = """\
* comparator, extracted by Magic
.subckt comparator anode cathode out VSS
X0 cathode gate gate cathode sg13_hv_pmos w=10u l=1u pre_layout=0
Cw0 VSS anode 3.6e-16
.ends
"""


def test_lvs_devices_become_calls_and_extracted_lines_stay():
    assert "\nXMMPA gate cathode anode cathode sg13_hv_pmos" in decks.comparator(LVS)
    assert decks.comparator(EXTRACTED) == EXTRACTED


@pytest.mark.parametrize("text, message", [
    (LVS.replace("comparator anode cathode out VSS", "comparator cathode anode out VSS"), "pins are"),
    (LVS.replace(" VSS\n", "\n", 1), "pins are"),
    (LVS.replace("comparator", "comparator_x", 1), "no .subckt comparator"),
    (".subckt comparator anode cathode out VSS\nCw0 VSS anode 1f\n.ends\n", "no devices"),
    ("", "no .subckt comparator"),
])
def test_wrong_or_empty_comparator_netlist_fails(text, message):
    with pytest.raises(decks.SizingError, match=message):
        decks.comparator(text)
