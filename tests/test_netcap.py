import json
from pathlib import Path

import pytest

from aldlay.netcap import main, read
from aldlay.netlist import NetlistError

CASE = Path(__file__).parent / "cases/netcap_two_nets.spice"


def test_each_net_holds_its_capacitors_and_the_total_counts_each_once():
    wiring = read(CASE, "pair")
    assert wiring.nets == pytest.approx({"a": 5.0, "b": 2.0, "VSS": 3.0})
    assert wiring.total == pytest.approx(5.0)
    assert wiring.capacitors == 2


def test_another_subcircuit_is_not_counted():
    assert read(CASE, "other").total == pytest.approx(100.0)


def report(tmp_path, value):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"pair.wiring_fF": value}}))
    return path


@pytest.mark.parametrize("value, code", [(5.0, 0), (5.1, 0), (4.91, 0), (5.11, 1), (4.89, 1), (10.0, 1), (2.5, 1)])
def test_the_total_against_signoff_within_2_percent(tmp_path, capsys, value, code):
    assert main([str(CASE), "--cell", "pair", "--report", str(report(tmp_path, value))]) == code
    assert "total = 5.000 fF in 2 capacitors" in capsys.readouterr().out


def test_nets_print_largest_first(capsys):
    assert main([str(CASE), "--cell", "pair"]) == 0
    assert capsys.readouterr().out.splitlines()[:3] == ["a = 5.000 fF", "VSS = 3.000 fF", "b = 2.000 fF"]


@pytest.mark.parametrize("text, message", [
    (".subckt pair a b\nC1 a b f2\n.ends\n", "is not a number"),
    (".subckt pair a b\nC1 a b\n.ends\n", "has no value"),
    (".subckt pair a b\nC1 a b -2f\n.ends\n", "is negative"),
    (".subckt pair a b\nR1 a b 2k\n.ends\n", "holds no capacitor"),
    (".subckt other a b\nC1 a b 2f\n.ends\n", "has no subcircuit pair"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        read(path, "pair")


def test_missing_inputs_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "--cell", "pair"]) == 2
    assert main([str(CASE), "--cell", "pair", "--report", str(tmp_path / "none.json")]) == 2
    (tmp_path / "report.json").write_text(json.dumps({"figures": {}}))
    assert main([str(CASE), "--cell", "pair", "--report", str(tmp_path / "report.json")]) == 2
    assert "gives no figure pair.wiring_fF" in capsys.readouterr().err
