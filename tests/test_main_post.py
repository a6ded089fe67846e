"""benches/main/post.py on the cases of tests/cases/main_post: the stand-in runs agree, each deck error
gives a gap above 1, and damaged or incomplete inputs fail."""

import importlib.util
import math
from pathlib import Path

import pytest

from aldlay.raw import integral, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/main_post"

spec = importlib.util.spec_from_file_location("main_post", ROOT / "benches/main/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def gap(capsys, raw, log):
    assert post.main(["--raw", str(raw), "--log", str(log)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["meas_gap"]), lines


def failure(capsys, raw, log, *extra):
    assert post.main(["--raw", str(raw), "--log", str(log), *extra]) == 1
    return capsys.readouterr().err


@pytest.mark.parametrize("case", ["settled", "drifting"])
def test_clean_runs_agree(capsys, case):
    value, _ = gap(capsys, CASES / f"{case}.raw", CASES / f"{case}.log")
    assert value < 0.05


@pytest.mark.parametrize("case, raw, quantity", [
    ("doubled_reverse", "settled", "charge_reverse"),
    ("half_window", "settled", "energy_in"),
    ("swapped_sign", "settled", "energy_in"),
    ("swapped_periods", "drifting", "vout_prev"),
])
def test_each_deck_error_gives_a_gap_above_1(capsys, case, raw, quantity):
    value, lines = gap(capsys, CASES / f"{raw}.raw", CASES / f"{case}.log")
    assert value > 1
    assert float(lines[f"gap_{quantity}"]) > 1


def test_the_drifting_case_moves_more_than_the_tolerance():
    text = (CASES / "drifting.log").read_text()
    prev, last = post.printed(text, "vout_prev"), post.printed(text, "vout_last")
    assert abs(prev - last) > 3 * (post.RELATIVE * abs(last) + post.VOLTAGE_FLOOR)


# the tolerance at its edge, and the largest gap whichever quantity holds it

def numpy_values():
    return post.quantities(post.load(CASES / "settled.raw"), post.PERIOD)


def tolerance(values, name):
    floor = {"energy_in": post.SHARE_FLOOR * values["energy_in"], "energy_out": post.SHARE_FLOOR * values["energy_in"],
             "charge_forward": post.SHARE_FLOOR * values["charge_forward"],
             "charge_reverse": post.SHARE_FLOOR * values["charge_forward"]}.get(name, post.VOLTAGE_FLOOR)
    return post.RELATIVE * abs(values[name]) + floor


def log_with(tmp_path, offsets):
    """A log that prints the NumPy values, each moved by its offset in tolerances"""
    values = numpy_values()
    lines = [f"{name} = {values[name] + offsets.get(name, 0) * tolerance(values, name):.15e}" for name in post.QUANTITIES]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name", post.QUANTITIES)
@pytest.mark.parametrize("offset, above", [(0.99, False), (1.01, True), (-1.01, True)])
def test_just_inside_and_just_past_the_tolerance(capsys, tmp_path, name, offset, above):
    value, _ = gap(capsys, CASES / "settled.raw", log_with(tmp_path, {name: offset}))
    assert (value > 1) == above
    assert value == pytest.approx(abs(offset), rel=1e-3)


@pytest.mark.parametrize("first, second", [("energy_in", "charge_reverse"), ("charge_reverse", "energy_in")])
def test_the_gap_is_the_largest_in_either_order(capsys, tmp_path, first, second):
    value, lines = gap(capsys, CASES / "settled.raw", log_with(tmp_path, {first: 3.0, second: 5.0}))
    assert value == pytest.approx(5.0, rel=1e-3)
    assert float(lines[f"gap_{first}"]) == pytest.approx(3.0, rel=1e-3)


# inputs that must fail

def damaged(tmp_path, edit, source="settled.raw"):
    path = tmp_path / "main.raw"
    path.write_bytes(edit((CASES / source).read_bytes()))
    return path


def test_missing_raw_fails(capsys, tmp_path):
    assert "cannot read the raw file" in failure(capsys, tmp_path / "main.raw", CASES / "settled.log")


def test_empty_raw_fails(capsys, tmp_path):
    assert "the raw file is empty" in failure(capsys, damaged(tmp_path, lambda data: b""), CASES / "settled.log")


def test_truncated_raw_fails(capsys, tmp_path):
    assert "data cut short" in failure(capsys, damaged(tmp_path, lambda data: data[:-800]), CASES / "settled.log")


def test_garbled_raw_fails(capsys, tmp_path):
    raw = damaged(tmp_path, lambda data: data.replace(b"No. Points:", b"No. Pints", 1))
    assert "garbled header line" in failure(capsys, raw, CASES / "settled.log")


def test_a_vector_the_deck_did_not_save_fails(capsys, tmp_path):
    raw = damaged(tmp_path, lambda data: data.replace(b"i(vpin)", b"i(vpix)", 1))
    assert "holds no vector i(vpin)" in failure(capsys, raw, CASES / "settled.log")


def test_a_raw_shorter_than_two_periods_fails(capsys):
    # the last round holds three periods of 10 ms, so two of 20 ms start before the data
    assert "not covered by the data" in failure(capsys, CASES / "settled.raw", CASES / "settled.log", "--period", "0.02")


def test_missing_log_fails(capsys, tmp_path):
    assert "cannot read the log" in failure(capsys, CASES / "settled.raw", tmp_path / "run.log")


@pytest.mark.parametrize("name", post.QUANTITIES)
def test_a_quantity_the_deck_did_not_print_fails(capsys, tmp_path, name):
    text = "".join(line for line in (CASES / "settled.log").read_text().splitlines(keepends=True)
                   if not line.startswith(f"{name} ="))
    (tmp_path / "run.log").write_text(text)
    assert f"the deck did not print {name}" in failure(capsys, CASES / "settled.raw", tmp_path / "run.log")


def test_a_garbled_quantity_fails(capsys, tmp_path):
    text = (CASES / "settled.log").read_text().replace("charge_forward = ", "charge_forward = x", 1)
    (tmp_path / "run.log").write_text(text)
    assert "did not print a number for charge_forward" in failure(capsys, CASES / "settled.raw", tmp_path / "run.log")


def test_no_folder_and_no_paths_fail(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_a_bad_period_fails(capsys):
    assert "positive number" in failure(capsys, CASES / "settled.raw", CASES / "settled.log", "--period", "-0.01")


# hand calculation: 1.5 V at 100 Hz into 1 kohm takes 1.5^2 / (2 * 1000) * 10 ms = 11.25 uJ a period

AMPLITUDE, RESISTANCE, PERIOD = 1.5, 1e3, 0.01
ENERGY = AMPLITUDE ** 2 / (2 * RESISTANCE) * PERIOD


def sine_power():
    plot = read(CASES / "sine_resistor.raw")[0]
    return plot.vector("time"), plot.vector("v(in)") * -plot.vector("i(vsource)")


@pytest.mark.parametrize("start", [0.01, 0.0063456])
def test_a_sine_into_a_resistor_matches_the_closed_form(start):
    time, power = sine_power()
    assert integral(time, power, start, start + PERIOD) == pytest.approx(ENERGY, rel=1e-4)


def test_a_wrong_window_or_sign_misses_the_closed_form():
    time, power = sine_power()
    assert integral(time, power, 0.01, 0.015) != pytest.approx(ENERGY, rel=1e-4)
    assert integral(time, power, 0.005, 0.02) != pytest.approx(ENERGY, rel=1e-4)
    assert integral(time, -power, 0.01, 0.02) != pytest.approx(ENERGY, rel=1e-4)
    assert math.isclose(integral(time, power, 0.01, 0.015), ENERGY / 2, rel_tol=1e-3)
