from pathlib import Path

import pytest

from aldlay import netlist
from aldlay.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_sizes_and_nets():
    devices = netlist.read_cell(CASES / "two_devices.spice", "pair_probe")
    assert set(devices) == {"XM1", "XM2"}
    second = devices["XM2"]
    assert second.nets == ("B", "G", "VSS", "VSS")
    assert second.model == "sg13_hv_nmos"
    assert (second.width, second.length, second.fingers) == (4.5, 0.45, 3)


def test_one_device_by_name():
    assert netlist.device(CASES / "two_devices.spice", "pair_probe", "XM1").width == 2.0
    with pytest.raises(NetlistError, match="no device XM9"):
        netlist.device(CASES / "two_devices.spice", "pair_probe", "XM9")


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.45u", 0.45e-6), ("2", 2.0), ("1meg", 1e6), ("3.3", 3.3), ("5f", 5e-15)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(NetlistError, match="not a number"):
        netlist.read_cell(CASES / "garbled_value.spice", "bad")
    with pytest.raises(NetlistError, match="no subcircuit missing"):
        netlist.read_cell(CASES / "two_devices.spice", "missing")
    with pytest.raises(NetlistError, match="holds no device"):
        netlist.read_cell(CASES / "two_devices.spice", "other")
    with pytest.raises(NetlistError, match="has no l"):
        netlist.device(CASES / "no_length.spice", "short", "XM1")
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.read_cell(tmp_path / "absent.spice", "any")
