import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldlay.raw import Plot, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
POST = ROOT / "benches/comparator/post.py"
RAW, ASCII, LOG = CASES / "comparator_sweep.raw", CASES / "comparator_sweep_ascii.raw", CASES / "comparator_sweep.log"
HOLED = {
    "comparator_hole": "plot 2 steps more than 0.1 mV within 20 mV of balance",
    "comparator_across": "plot 2 steps more than 0.1 mV within 20 mV of balance",
    "comparator_coarse": "plot 1 steps more than 20 mV",
}

specification = importlib.util.spec_from_file_location("comparator_post", POST)
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)


def run(raw=RAW, log=LOG, environment=None):
    command = [sys.executable, str(POST)]
    command += ["--raw", str(raw)] if raw else []
    command += ["--log", str(log)] if log else []
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def log_with(tmp_path, **values):
    """The case log with the given figures printed in place of the deck's"""
    text = LOG.read_text()
    for name, value in values.items():
        text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def write_raw(path, plots):
    with open(path, "wb") as file:
        for plot in plots:
            rows = "".join(f"\t{row}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}\n"
                           for row, name in enumerate(plot.names))
            file.write(f"Title: {plot.title}\nPlotname: {plot.name}\nFlags: real\nNo. Variables: {len(plot.names)}\n"
                       f"No. Points: {plot.points}\nVariables:\n{rows}Binary:\n".encode())
            file.write(np.column_stack([plot.vectors[name] for name in plot.names]).astype("<f8").tobytes())
    return path


def draws(plots):
    return [-plot.vector("i(vcathode)") - plot.vector("i(vanode)") for plot in plots]


def test_case_agrees_with_the_deck():
    for raw in (RAW, ASCII):
        result = figures(run(raw))
        assert result["meas_gap"] <= 1.0
        assert result["meas_gap"] == max(value for name, value in result.items() if name.startswith("gap_"))


def test_case_answers_are_known_by_construction():
    plots = read(RAW)
    # 200 nA and 10 nA/V static, 500 nA Gaussian (2 mV) sampled 0.05 mV off its centre at 3.3062 V
    assert post.peak_draw(plots) == pytest.approx(200e-9 + 10e-9 * 3.3062 + 500e-9 * math.exp(-0.000625), rel=1e-9)
    assert post.falling_trip(plots[2]) == pytest.approx(2.25e-3, abs=1e-9)
    with pytest.raises(post.PostError, match="never rises through half of v\\(cathode\\) in plot 2"):
        post.falling_trip(plots[1])


def test_case_catches_a_deck_that_reads_part_of_the_sweep(tmp_path):
    plots = read(RAW)
    partial = [float(np.max(draw)) for draw in draws(plots)[:1] + draws(plots)[2:]]
    partial.append(float(np.max(-np.concatenate([plot.vector("i(vcathode)") for plot in plots]))))
    for value in partial:
        assert figures(run(log=log_with(tmp_path, peak_draw_a=repr(value))))["meas_gap"] > 1.0


@pytest.mark.parametrize("bug", ["signed_max", "rising_edge", "halved_current"])
def test_deck_bug_gives_a_gap_above_one(tmp_path, bug):
    text = LOG.read_text()
    printed_peak = post.printed(text, "peak_draw_a")
    changed = {
        "signed_max": {"peak_draw_a": repr(-max(float(np.max(-draw)) for draw in draws(read(RAW))))},
        "rising_edge": {"trip_v": repr(post.printed(text, "trip_rise_v"))},
        "halved_current": {"peak_draw_a": repr(printed_peak / 2)},
    }[bug]
    assert figures(run(log=log_with(tmp_path, **changed)))["meas_gap"] > 1.0


@pytest.mark.parametrize("name", ["peak_draw_a", "trip_v"])
@pytest.mark.parametrize("tolerances, above", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_gap_just_past_the_tolerance(tmp_path, name, tolerances, above):
    plots = read(RAW)
    numpy = {"peak_draw_a": post.peak_draw(plots), "trip_v": post.falling_trip(plots[2])}
    values = {key: repr(value) for key, value in numpy.items()}
    values[name] = repr(numpy[name] + tolerances * (1e-4 * abs(numpy[name]) + post.FLOOR[name]))
    assert (figures(run(log=log_with(tmp_path, **values)))["meas_gap"] > 1.0) == above


@pytest.mark.parametrize("plot", [0, 3])
def test_largest_draw_counts_in_an_early_and_a_late_plot(tmp_path, plot):
    plots = read(RAW)
    plots[plot].vectors["i(vanode)"][5] -= 1e-6
    raw = write_raw(tmp_path / "moved.raw", plots)
    peak = float(np.max(draws(plots)[plot]))
    assert peak > 1.5 * post.peak_draw(read(RAW))
    assert figures(run(raw, log_with(tmp_path, peak_draw_a=repr(peak), supply_ua=repr(peak * 1e6))))["meas_gap"] <= 1.0
    assert figures(run(raw))["meas_gap"] > 1.0


@pytest.mark.parametrize("cathode", [0.0, 50e-9])
@pytest.mark.parametrize("early, late", [(1.2e-6, 0.9e-6), (0.9e-6, 1.2e-6)])
def test_anode_current_alone_sets_the_largest_draw(tmp_path, cathode, early, late):
    plots = read(RAW)
    for plot in plots:
        plot.vectors["i(vcathode)"][:] = -cathode
    plots[0].vectors["i(vanode)"][5] = -early
    plots[3].vectors["i(vanode)"][60] = -late
    raw = write_raw(tmp_path / "anode.raw", plots)

    peak = cathode + max(early, late)
    assert post.peak_draw(read(raw)) == peak

    # a deck that sums the cathode pin alone reads the flat cathode draw
    cathode_only = max(float(np.max(-plot.vector("i(vcathode)"))) for plot in read(raw))
    for value, passes in ((peak, True), (cathode_only, False)):
        log = log_with(tmp_path, peak_draw_a=repr(value), supply_ua=repr(value * 1e6))
        assert (figures(run(raw, log))["meas_gap"] <= 1.0) == passes


def plot_of(anode, out):
    anode = np.array(anode, dtype=float)
    vectors = {"v(anode)": anode, "v(cathode)": np.full(len(anode), 2.0), "v(out)": np.array(out, dtype=float)}
    return Plot(Path("made.raw"), 3, "", "DC transfer characteristic", "real", tuple(vectors), vectors)


@pytest.mark.parametrize("anode", [[2.0, 2.1, 2.2, 2.3, 2.4, 2.5], [2.5, 2.4, 2.3, 2.2, 2.1, 2.0]])
def test_a_second_switching_in_the_fine_sweep_down_fails(anode):
    # rises through 1 V between points 1 and 2, falls, then rises again between points 3 and 4
    with pytest.raises(post.PostError, match="more than once"):
        post.falling_trip(plot_of(anode, [0, 0.5, 1.5, 0.5, 1.5, 2]))


def test_crossing_ends_where_out_first_reaches_half():
    assert post.falling_trip(plot_of([2.0, 2.1, 2.2, 2.3], [0, 1, 1, 2])) == pytest.approx(0.1)


def test_last_printed_value_is_taken(tmp_path):
    text = LOG.read_text()
    good = f"trip_v = {post.printed(text, 'trip_v')!r}\n"
    bad = "trip_v = 6.1e-03\n"
    for extra, passes in ((good + bad, False), (bad + good, True)):
        (tmp_path / "run.log").write_text(text + extra)
        assert (figures(run(log=tmp_path / "run.log"))["meas_gap"] <= 1.0) == passes


def test_signoff_folder_is_the_default(tmp_path):
    shutil.copy(RAW, tmp_path / "comparator.raw")
    shutil.copy(LOG, tmp_path / "run.log")
    result = run(None, None, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert figures(result)["meas_gap"] <= 1.0


def test_no_signoff_folder_and_no_options_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    refused(run(None, None, environment), "SIGNOFF_DIR is not set")


def test_missing_raw_fails(tmp_path):
    refused(run(tmp_path / "comparator.raw"), "comparator.raw: cannot read the raw file")


def test_truncated_raw_fails(tmp_path):
    (tmp_path / "cut.raw").write_bytes(RAW.read_bytes()[:-8])
    refused(run(tmp_path / "cut.raw"), "plot 4: data cut short")


def test_garbled_raw_fails(tmp_path):
    points = f"No. Points: {read(RAW)[1].points}".encode()
    (tmp_path / "garbled.raw").write_bytes(RAW.read_bytes().replace(points, b"No. Points: many", 1))
    refused(run(tmp_path / "garbled.raw"), "plot 2: 'No. Points' is not a positive integer")


def test_three_plots_fail(tmp_path):
    refused(run(write_raw(tmp_path / "three.raw", read(RAW)[:3])), "expected 4 plots")


def test_plot_without_anode_current_fails(tmp_path):
    plots = read(RAW)
    plots[3].names = plots[3].names[:-1]
    refused(run(write_raw(tmp_path / "short.raw", plots)), "plot 4 (DC transfer characteristic) holds no vector i(vanode)")


def test_value_that_is_not_finite_fails(tmp_path):
    plots = read(RAW)
    plots[1].vectors["i(vcathode)"][7] = np.nan
    refused(run(write_raw(tmp_path / "nan.raw", plots)), "plot 2 holds a value of i(vcathode) that is not finite")


def test_fine_sweep_down_without_crossing_fails(tmp_path):
    plots = read(RAW)
    plots[2].vectors["v(out)"][:] = 3.3
    refused(run(write_raw(tmp_path / "flat.raw", plots)), "rises 0 and falls 0 times through half of v(cathode) in plot 3")


@pytest.mark.parametrize("name", ["peak_draw_a", "trip_v"])
def test_log_without_a_figure_fails(tmp_path, name):
    (tmp_path / "run.log").write_text(re.sub(rf"^{name} = .*$", "", LOG.read_text(), flags=re.MULTILINE))
    refused(run(log=tmp_path / "run.log"), f"the deck did not print {name}")


@pytest.mark.parametrize("value", ["7.3e-07x", "nan", ""])
def test_log_with_a_garbled_figure_fails(tmp_path, value):
    refused(run(log=log_with(tmp_path, peak_draw_a=value)), "the deck did not print a number for peak_draw_a")


def test_missing_log_fails(tmp_path):
    refused(run(log=tmp_path / "run.log"), "run.log: cannot read the log")


def test_generator_reproduces_the_cases(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run([sys.executable, str(CASES / "comparator_raw.py"), str(tmp_path)], check=True)
    for name in ("comparator_sweep_ascii", "comparator_sweep", *HOLED):
        for made, committed in zip(read(tmp_path / f"{name}.raw"), read(CASES / f"{name}.raw"), strict=True):
            assert made.names == committed.names
            for vector in made.names:
                assert np.array_equal(made.vector(vector), committed.vector(vector))
        if name != "comparator_sweep_ascii":
            made, committed = ((folder / f"{name}.log").read_text() for folder in (tmp_path, CASES))
            for figure in ("peak_draw_a", "trip_v", "trip_rise_v", "supply_ua", "trip_mv"):
                assert post.printed(made, figure) == post.printed(committed, figure)


# sweep coverage and judged figures

def test_fine_step_just_past_a_tenth_of_a_millivolt_fails(tmp_path):
    plots = read(RAW)
    cathode = plots[1].vector("v(cathode)")
    plots[1].vectors["v(anode)"] = cathode + (plots[1].vector("v(anode)") - cathode) * 1.002
    refused(run(write_raw(tmp_path / "wide.raw", plots)), "steps more than 0.1 mV within 20 mV of balance")


def test_fine_window_narrower_than_twenty_millivolts_fails(tmp_path):
    plots = read(RAW)
    anode = plots[2].vector("v(anode)")
    keep = anode > anode[-1] + 0.001
    for name in plots[2].names:
        plots[2].vectors[name] = plots[2].vectors[name][keep]
    refused(run(write_raw(tmp_path / "narrow.raw", plots)), "plot 3 sweeps the anode over")


def test_coarse_sweep_short_of_the_top_fails(tmp_path):
    plots = read(RAW)
    for name in plots[0].names:
        plots[0].vectors[name] = plots[0].vectors[name][:-2]
    refused(run(write_raw(tmp_path / "short.raw", plots)), "plot 1 sweeps the anode over")


def test_fine_sweep_in_the_wrong_direction_fails(tmp_path):
    plots = read(RAW)
    plots[1], plots[2] = plots[2], plots[1]
    refused(run(write_raw(tmp_path / "swapped.raw", plots)), "does not sweep the anode up")


def test_second_switching_in_the_fine_sweep_up_fails(tmp_path):
    plots = read(RAW)
    out = plots[1].vectors["v(out)"]
    out[-3] = out[0]
    refused(run(write_raw(tmp_path / "chatter.raw", plots)), "rises 1 and falls 2 times")


@pytest.mark.parametrize("name, factor", [("supply_ua", 1e3), ("supply_ua", 1e-6), ("trip_mv", 1e-3), ("trip_mv", -1.0)])
def test_judged_figure_off_in_scale_or_sign_gives_a_gap_above_one(tmp_path, name, factor):
    value = post.printed(LOG.read_text(), name) * factor
    assert figures(run(log=log_with(tmp_path, **{name: repr(value)})))["meas_gap"] > 1.0


@pytest.mark.parametrize("name", ["supply_ua", "trip_mv"])
def test_log_without_a_judged_figure_fails(tmp_path, name):
    (tmp_path / "run.log").write_text(re.sub(rf"^{name} = .*$", "", LOG.read_text(), flags=re.MULTILINE))
    refused(run(log=tmp_path / "run.log"), f"the deck did not print {name}")


def test_signed_max_printed_negative_gives_a_gap_above_one(tmp_path):
    smallest = min(float(np.min(draw)) for draw in draws(read(RAW)))
    assert figures(run(log=log_with(tmp_path, peak_draw_a=repr(-smallest))))["meas_gap"] > 1.0


# holes in the sweeps

@pytest.mark.parametrize("name", HOLED)
def test_holed_sweep_fails(name):
    refused(run(CASES / f"{name}.raw", CASES / f"{name}.log"), HOLED[name])


def test_hole_agrees_with_its_deck_but_misses_the_trip_and_the_peak():
    plots, text = read(CASES / "comparator_hole.raw"), (CASES / "comparator_hole.log").read_text()
    trip, peak = post.falling_trip(plots[2]), post.peak_draw(plots)
    assert post.gap("trip_v", trip, post.printed(text, "trip_v")) <= 1.0
    assert post.gap("peak_draw_a", peak, post.printed(text, "peak_draw_a")) <= 1.0
    assert trip - 2.25e-3 == pytest.approx(0.70e-3, abs=0.01e-3)
    assert peak / post.peak_draw(read(RAW)) == pytest.approx(0.855, abs=0.005)


def sweep_of(levels, cathode=2.0):
    """A plot whose anode walks through the given levels from the cathode"""
    anode = cathode + np.array(levels, dtype=float)
    vectors = {"v(anode)": anode, "v(cathode)": np.full(len(anode), cathode), "v(out)": np.zeros(len(anode))}
    return Plot(Path("made.raw"), 2, "", "DC transfer characteristic", "real", tuple(vectors), vectors)


def fine(low, high):
    return np.linspace(low, high, round((high - low) / 0.1e-3) + 1)


@pytest.mark.parametrize("plot, direction", [(1, "up"), (2, "down")])
@pytest.mark.parametrize("levels, passes", [
    (np.append(fine(-20e-3, 20.1e-3), 30e-3), True),
    (np.append(fine(-20e-3, 19.9e-3), 30e-3), False),
    (np.insert(fine(-20.1e-3, 20e-3), 0, -30e-3), True),
    (np.insert(fine(-19.9e-3, 20e-3), 0, -30e-3), False),
], ids=["from_20.1_mV", "from_19.9_mV", "to_-20.1_mV", "to_-19.9_mV"])
def test_jump_that_reaches_into_the_window_fails(plot, direction, levels, passes):
    sweep = sweep_of(levels if direction == "up" else levels[::-1])
    if passes:
        post.covers(sweep, *post.SWEEPS[plot])
    else:
        with pytest.raises(post.PostError, match="steps more than 0.1 mV within 20 mV of balance"):
            post.covers(sweep, *post.SWEEPS[plot])


@pytest.mark.parametrize("plot, direction", [(0, "up"), (3, "down")])
@pytest.mark.parametrize("step, passes", [(19.98e-3, True), (20.02e-3, False)])
def test_coarse_step_just_past_twenty_millivolts_fails(plot, direction, step, passes):
    levels = step * np.arange(math.ceil(2.1 / step) + 1) - 2.0
    sweep = sweep_of(levels if direction == "up" else levels[::-1])
    if passes:
        post.covers(sweep, *post.SWEEPS[plot])
    else:
        with pytest.raises(post.PostError, match="steps more than 20 mV$"):
            post.covers(sweep, *post.SWEEPS[plot])


def test_widened_coarse_sweep_down_fails(tmp_path):
    plots = read(RAW)
    plots[3].vectors["v(anode)"] = plots[3].vector("v(anode)") * 1.002
    refused(run(write_raw(tmp_path / "wide.raw", plots)), "plot 4 steps more than 20 mV")


def test_trip_read_off_the_difference_keeps_its_rounding_under_a_tenth_of_the_floor():
    plots, text = read(CASES / "comparator_hole.raw"), (CASES / "comparator_hole.log").read_text()
    trip, cathode = post.falling_trip(plots[2]), plots[2].vector("v(cathode)")[0]
    assert post.gap("trip_v", trip, post.printed(text, "trip_v")) < 0.1
    # the crossing itself, kept to seven digits as meas keeps it, less the cathode
    assert post.gap("trip_v", trip, float(f"{cathode + trip:.6e}") - cathode) > 0.1
