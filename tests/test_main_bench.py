"""The main bench's control script (benches/main/main.sch) run on a diode-bridge stand-in for the rectifier,
which needs no kit and runs in about a second: the start table, the settling by count and its cap, and the
figures against hand values of a full-wave bridge. The rows themselves run on the rectifier in signoff."""

import importlib.util
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build/benches/main.spice"
LOAD_OHM = 20e3
PERIOD_S = 0.01
SETTLE_SHARE = 0.0125e-2

spec = importlib.util.spec_from_file_location("start_table", ROOT / "benches/main/start_table.py")
start_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(start_table)

# a full-wave bridge of plain diodes, with the kit's corner parameter that the bench reads
BRIDGE = """\
.subckt rectifier IN1 IN2 VOUT VSS
d1 IN1 VOUT standin
d2 IN2 VOUT standin
d3 VSS IN1 standin
d4 VSS IN2 standin
{extra}
.model standin d(is=1e-12 n=1 rs=10)
.ends
.param sg13g2_hv_nmos_toxo={oxide}
"""


def bench_top():
    """The bench's own lines, without the cells that xschem wrote below it."""
    text = DECK.read_text()
    return text.split("* expanding   symbol:  cells/rectifier.sym")[0]


def run(tmp_path, oxide=1.0, extra="", lines=()):
    """Run the bench on the stand-in; returns ({name: [values]}, log)."""
    deck = tmp_path / "main.spice"
    deck.write_text(bench_top() + BRIDGE.format(extra=extra, oxide=oxide) + "\n".join(lines) + "\n.end\n")
    empty = tmp_path / "init"
    empty.mkdir(exist_ok=True)
    (empty / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(empty)})
    values = {}
    for name, number in re.findall(r"(?m)^(\w+) *= +(\S+)", done.stdout):
        try:
            values.setdefault(name, []).append(float(number))
        except ValueError:
            pass
    return values, done.stdout + done.stderr


def one(values, name):
    [value] = values[name]
    return value


def settled_start(tmp_path):
    """The stand-in's settled VOUT at t = 0 at the typical corner and 2.0 V, from one run that settles by restarts."""
    values, log = run(tmp_path)
    assert one(values, "rounds") >= 2, log
    return values["round_end"][-1]


@pytest.fixture(scope="module")
def bridge_start(tmp_path_factory):
    return settled_start(tmp_path_factory.mktemp("settle"))


def test_a_start_far_off_settles_by_restarts_within_the_cap(tmp_path):
    # the table's start is the rectifier's, about 1.2 V above what the bridge settles at
    values, log = run(tmp_path)
    assert 2 <= one(values, "rounds") and one(values, "periods") <= 16, log
    assert one(values, "drift_pct") < 100 * SETTLE_SHARE, log


def test_a_settled_start_stops_after_three_periods(tmp_path, bridge_start):
    values, log = run(tmp_path, lines=[f".csparam start_tt_2v0={bridge_start:.9f}"])
    assert one(values, "rounds") == 1 and one(values, "periods") == 3, log
    assert one(values, "drift_pct") < 100 * SETTLE_SHARE


def test_a_run_that_never_settles_stops_at_16_periods_and_still_prints(tmp_path, bridge_start):
    # a 3 Hz current into VOUT keeps moving the period mean, and no extrapolation can follow it
    values, log = run(tmp_path, extra="idrift VSS VOUT sin(0 40u 3)", lines=[f".csparam start_tt_2v0={bridge_start:.9f}"])
    assert one(values, "periods") == 16, log
    assert one(values, "drift_pct") > 100 * SETTLE_SHARE
    for name in ("efficiency_pct", "drop_mv", "reverse_pct", "energy_in", "vout_last"):
        assert name in values, name


@pytest.mark.parametrize("oxide, corner", [(1.0, "tt"), (1.04, "ss"), (0.96, "ff")])
def test_each_corner_takes_its_own_start(tmp_path, oxide, corner):
    table = json.loads((ROOT / "sizing/rectifier.json").read_text())["start_vout"]
    values, log = run(tmp_path, oxide=oxide)
    # the control script keeps numbers between rounds in set variables, which hold six significant digits
    assert one(values, "start_first") == pytest.approx(table[corner]["2.0"], abs=1e-5), log


def test_the_start_follows_the_amplitude_between_the_table_entries(tmp_path):
    table = json.loads((ROOT / "sizing/rectifier.json").read_text())["start_vout"]["tt"]
    values, log = run(tmp_path, lines=[".param amplitude=2.5"])
    assert one(values, "start_first") == pytest.approx((table["2.0"] + table["3.0"]) / 2, abs=1e-5), log


def test_an_unknown_corner_is_an_error_and_prints_no_figure(tmp_path):
    values, log = run(tmp_path, oxide=1.1)
    assert re.search(r"(?m)^Error: the hv NMOS oxide factor", log), log
    assert "efficiency_pct" not in values


def test_the_figures_agree_with_hand_values_of_the_bridge(tmp_path, bridge_start):
    values, log = run(tmp_path, lines=[f".csparam start_tt_2v0={bridge_start:.9f}"])
    vout = one(values, "vout_last")
    ripple = max(values["round_end"]) - min(values["round_end"])
    assert ripple < 1e-3
    # settled, the charge that the bridge takes from the source is the load's, and the output energy
    # is the load's (the 5 uF ends the period where it began): a factor of 2 or a wrong window fails
    assert values["charge_forward"][0] == pytest.approx(vout / LOAD_OHM * PERIOD_S, rel=2e-3)
    assert values["energy_out"][0] == pytest.approx(vout ** 2 / LOAD_OHM * PERIOD_S, rel=2e-3)
    assert one(values, "efficiency_pct") == pytest.approx(100 * values["energy_out"][0] / values["energy_in"][0], rel=1e-6)
    assert one(values, "drop_mv") == pytest.approx(1000 * (2.0 - vout), rel=1e-6)
    # plain diodes barely conduct backwards, and two of them drop about 1.2 V at 2.0 V
    assert 0 <= one(values, "reverse_pct") < 1e-3
    assert 0.5 < vout < 1.0


# the start table of the schematic and its generator

def test_the_committed_table_is_the_sizing_s():
    assert start_table.main(["--check"]) == 0


def test_a_missing_corner_is_refused():
    table = json.loads((ROOT / "sizing/rectifier.json").read_text())["start_vout"]
    table.pop("ss")
    with pytest.raises(start_table.TableError, match="no start value for ss at 2.0 V"):
        start_table.table_lines(table)


def test_a_start_above_the_amplitude_is_refused():
    table = json.loads((ROOT / "sizing/rectifier.json").read_text())["start_vout"]
    table["ff"]["3.0"] = 3.2
    with pytest.raises(start_table.TableError, match="3.2 V for ff at 3.0 V"):
        start_table.table_lines(table)


def test_a_garbled_start_is_refused():
    table = json.loads((ROOT / "sizing/rectifier.json").read_text())["start_vout"]
    table["tt"]["2.0"] = "1.88 V"
    with pytest.raises(start_table.TableError, match="no start value for tt at 2.0 V"):
        start_table.table_lines(table)


def test_a_bench_without_its_markers_is_refused():
    with pytest.raises(start_table.TableError, match="no single"):
        start_table.replace_table("no table here", ["x"])
