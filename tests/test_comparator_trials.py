import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests/cases/trial_extracted.spice").read_text()


def load(name, folder):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches/review" / folder / "trials.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


delay = load("delay_trials", "comparator_delay_trials")
speed = load("speed_trials", "comparator_speed_trials")


def test_capacitance_on_a_net_and_between_two():
    assert delay.capacitance(CASE, "sense") == pytest.approx(25.5e-15)
    assert delay.capacitance(CASE, "gate") == pytest.approx(8.5e-15)
    assert delay.capacitance(CASE, "out") == 0


@pytest.mark.parametrize("net, other", [("sense", "gate"), ("gate", "sense")])
def test_coupling_in_both_orders(net, other):
    assert delay.capacitance(CASE, net, other) == pytest.approx(5.5e-15)
    text, dropped = delay.without(CASE, net, other)
    assert dropped == pytest.approx(5.5e-15)
    assert delay.capacitance(text, "sense") == pytest.approx(20e-15)
    assert delay.capacitance(text, "gate") == pytest.approx(3e-15)
    assert "X3 out sense VSS VSS" in text


def test_every_capacitor_on_a_net_is_dropped():
    text, dropped = delay.without(CASE, "sense")
    assert dropped == pytest.approx(25.5e-15)
    assert delay.capacitance(text, "sense") == 0
    assert delay.capacitance(text, "gate") == pytest.approx(3e-15)


def test_a_net_without_capacitors_fails():
    with pytest.raises(delay.TrialError, match="no capacitor on out"):
        delay.without(CASE, "out")
    with pytest.raises(delay.TrialError, match="no capacitor between out and sense"):
        delay.without(CASE, "out", "sense")


def test_an_unknown_net_fails():
    with pytest.raises(delay.TrialError, match="the netlist has no net senes"):
        delay.capacitance(CASE, "senes")
    with pytest.raises(delay.TrialError, match="the netlist has no net gaet"):
        delay.without(CASE, "sense", "gaet")


def test_a_value_just_below_zero_fails():
    assert delay.capacitance(CASE.replace("C4 decide sense 0", "C4 decide sense 0.0"), "decide") == 0
    with pytest.raises(delay.TrialError, match="line 11: '-1e-18' is not a capacitance"):
        delay.capacitance(CASE.replace("C4 decide sense 0", "C4 decide sense -1e-18"), "decide")


@pytest.mark.parametrize("value, message", [("2e-14x", "unknown scale"), ("4meg", "unknown scale"),
                                            ("four", "is not a capacitance"), ("nan", "is not a capacitance")])
def test_a_garbled_value_fails(value, message):
    with pytest.raises(delay.TrialError, match=message):
        delay.capacitance(CASE.replace("C0 VSS sense 2e-14", f"C0 VSS sense {value}"), "sense")


def test_a_capacitor_without_value_fails():
    with pytest.raises(delay.TrialError, match="line 7: capacitor C0 has no value"):
        delay.capacitance(CASE.replace("C0 VSS sense 2e-14", "C0 VSS sense"), "sense")


def test_a_netlist_without_the_comparator_fails():
    with pytest.raises(delay.TrialError, match="no subcircuit comparator"):
        delay.capacitance(CASE.replace(".subckt comparator ", ".subckt nokit_cell "), "sense")


def test_a_missing_netlist_fails(tmp_path):
    assert delay.main(["sum", str(tmp_path / "extracted.spice"), "sense"]) == 1


def test_an_unknown_variant_or_constant_fails(tmp_path):
    with pytest.raises(delay.TrialError, match="no variant nokit"):
        delay.draw_variants(ROOT / "build/netlist/comparator.spice", tmp_path, ["nokit"])
    with pytest.raises(delay.TrialError, match="the layout script has no SINK_LINE_GAP"):
        delay.layout_script({"SINK_LINE_GAP": 2.0})


LOG = """\
efficiency_pct = 95.53327
drop_mv = 96.642
reverse_pct = 1.338331
drift_mv = 0.061
gate_crossings = 4
"""


def test_rectifier_log_is_read():
    values = speed.read_log(LOG, 0, "trial_10khz")
    assert values["reverse_pct"] == pytest.approx(1.338331)
    assert values["gate_crossings"] == 4


def test_rectifier_log_that_stopped_is_no_figure():
    assert speed.read_log("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n", 1, "trial_10khz_ff") is None


@pytest.mark.parametrize("log, returncode, message", [
    (LOG.replace("reverse_pct = 1.338331\n", ""), 0, "printed reverse_pct 0 times"),
    (LOG + "reverse_pct = 1.4\n", 0, "printed reverse_pct 2 times"),
    (LOG.replace("1.338331", "nan"), 0, "printed reverse_pct = nan"),
    (LOG.replace("1.338331", "1.3.3"), 0, "printed reverse_pct = 1.3.3"),
    (LOG, 1, "ngspice failed"),
    ("Error: no such file comparator.spice\n" + LOG, 0, "ngspice failed"),
])
def test_rectifier_log_with_a_fault_fails(log, returncode, message):
    with pytest.raises(speed.TrialError, match=message):
        speed.read_log(log, returncode, "trial_10khz")


def test_a_missing_printed_figure_fails():
    assert speed.printed({"fall_mv": 5.2, "rise_mv": 14.7}, ("rise_mv", "fall_mv"), "sweep") == [14.7, 5.2]
    with pytest.raises(speed.TrialError, match="sweep at tt printed no draw_ua"):
        speed.printed({"fall_mv": 5.2}, ("fall_mv", "draw_ua"), "sweep at tt")


def test_an_unknown_trial_or_too_few_samples_fail(tmp_path):
    assert speed.main([str(tmp_path / "runs"), "nokit"]) == 1
    assert speed.main([str(tmp_path / "runs"), "chosen", "--samples", "1"]) == 1
    with pytest.raises(speed.TrialError, match="the sizing script has no PAIR_SIZE"):
        speed.sizing_script({"PAIR_SIZE": (40.0, 2.0, 2)})
