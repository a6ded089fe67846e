import argparse

import pytest

from aldlay.runlog import RunLogError, printed, read_log, run_files

LOG = """energy_in = 1.0e-06
charge_reverse          =  2.50000e-12 from=  2.00000e-02 to=  3.00000e-02
energy_in = 2.0e-06
energy_input = 9.0
"""


def test_the_last_line_and_its_first_number_count():
    assert printed(LOG, "energy_in") == 2.0e-06
    assert printed(LOG, "charge_reverse") == 2.5e-12
    assert printed(LOG, "energy_input") == 9.0


@pytest.mark.parametrize("text, message", [
    (LOG, "did not print energy_out"),
    ("energy_out = nan\n", "did not print a number for energy_out"),
    ("energy_out = 1.0e-6x\n", "did not print a number for energy_out"),
    ("energy_out =\n", "did not print a number for energy_out"),
    ("energy_out =\n1.0\n", "did not print a number for energy_out"),
])
def test_a_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(RunLogError, match=message):
        printed(text, "energy_out")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RunLogError, match="cannot read the log"):
        read_log(tmp_path / "run.log")


def test_paths_come_from_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    options = run_files(argparse.Namespace(raw=None, log=tmp_path / "own.log"), {"raw": "main.raw", "log": "run.log"})
    assert options.raw == tmp_path / "main.raw" and options.log == tmp_path / "own.log"
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(RunLogError, match="SIGNOFF_DIR is not set and --raw is not given"):
        run_files(argparse.Namespace(raw=None, log=None), {"raw": "main.raw", "log": "run.log"})
