"""The main bench's option trial (benches/main/option_trial.py): reading a run's log, the worst figures over
the runs, and the swap of the deck's option line. The trial's signoff runs are not made here."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/option_trial"

spec = importlib.util.spec_from_file_location("option_trial", ROOT / "benches/main/option_trial.py")
option_trial = importlib.util.module_from_spec(spec)
spec.loader.exec_module(option_trial)


def test_a_run_that_ran_gives_its_figures():
    stopped, figures = option_trial.read_run(CASES / "ran.log")
    assert not stopped
    assert figures == {"efficiency_pct": 95.259181018, "drop_mv": 114.444, "reverse_pct": 0.00019957353394, "periods": 3.0}


def test_a_timestep_too_small_is_a_stopped_run():
    stopped, figures = option_trial.read_run(CASES / "stopped.log")
    assert stopped
    assert figures == {}


@pytest.mark.parametrize("case", ["garbled.log", "no_periods.log", "missing.log"])
def test_a_garbled_short_or_missing_log_fails(case):
    with pytest.raises(option_trial.TrialError):
        option_trial.read_run(CASES / case)


def run(efficiency, drop, reverse, periods=3.0):
    return False, {"efficiency_pct": efficiency, "drop_mv": drop, "reverse_pct": reverse, "periods": periods}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_worst_of_unequal_runs_in_both_orders(order):
    pair = [("a", run(95.2, 114.0, 0.0003, 3.0)), ("b", run(94.8, 124.0, 0.0001, 6.0))][::order]
    summary = option_trial.summarize(dict(pair + [("c", (True, {}))]))
    assert summary["runs"] == 3
    assert summary["stopped"] == ["c"]
    assert summary["efficiency_pct"] == 94.8
    assert summary["drop_mv"] == 124.0
    assert summary["reverse_pct"] == 0.0003
    assert summary["periods"] == 6.0


def test_no_runs_fail_and_all_stopped_has_no_figures():
    with pytest.raises(option_trial.TrialError):
        option_trial.summarize({})
    summary = option_trial.summarize({"a": (True, {})})
    assert summary["stopped"] == ["a"] and "efficiency_pct" not in summary


def test_the_option_line_is_replaced_and_one_is_required():
    deck = "* title\n.option method=gear\n.tran 1u 1m\n"
    assert option_trial.with_option(deck, "method=trap") == "* title\n.option method=trap\n.tran 1u 1m\n"
    for bad in ("* title\n.tran 1u 1m\n", "* title\n.option a=1\n.option b=2\n"):
        with pytest.raises(option_trial.TrialError):
            option_trial.with_option(bad, "method=trap")


def test_the_bench_option_set_is_a_candidate():
    chosen = option_trial.bench_option((ROOT / "benches/main/main.sch").read_text())
    assert chosen in option_trial.CANDIDATES
