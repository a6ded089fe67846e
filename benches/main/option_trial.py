#!/usr/bin/env python3
"""Option trial of the main bench: every run of `signoff sim signoff/rectifier.toml main --schematic`
(6 nominal and 120 mismatch runs) once for each candidate option set, with the runs that stop.

Run from the project's root after `make build`: python3 benches/main/option_trial.py
For each candidate it puts the candidate's .option line into build/benches/main.spice, runs signoff sim
and reads each run's log. It writes benches/main/option_trial.md and rebuilds the deck from
benches/main/main.sch at the end, so that the deck again holds the bench's own option set.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "build/benches/main.spice"
SCHEMATIC = ROOT / "benches/main/main.sch"
RUNS = ROOT / "build/signoff/rectifier.sim.main/spec/main"
REPORT = ROOT / "benches/main/option_trial.md"
COMMAND = ["signoff", "sim", "signoff/rectifier.toml", "main", "--schematic"]
# every main run of the specification: 3 corners at 2.0 and 3.0 V, and 40 samples at each corner at 2.0 V
EXPECTED_RUNS = 126

CANDIDATES = (
    "method=trap reltol=1e-4 rshunt=1e12 cshunt=100f",
    "method=gear reltol=1e-4 rshunt=1e12 cshunt=100f",
    "method=gear reltol=1e-4 trtol=1 rshunt=1e12 cshunt=100f",
    "method=gear reltol=1e-4 rshunt=1e12 cshunt=200f",
    "method=gear reltol=1e-4 rshunt=1e12 cshunt=300f",
    "method=gear reltol=1e-4 rshunt=1e10 cshunt=100f",
)
FIGURES = ("efficiency_pct", "drop_mv", "reverse_pct", "periods")
STOP_WORDS = re.compile(r"timestep too small", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class TrialError(RuntimeError):
    pass


def read_run(log_path):
    """(stopped, figures) of one run's log: stopped when ngspice reports a timestep too small; figures
    holds each name of FIGURES that the log prints, with its last value. A missing log or a figure that
    is not a number fails."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise TrialError(f"{log_path}: no run log")
    text = log_path.read_text(errors="replace")
    stopped = bool(STOP_WORDS.search(text))
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TrialError(f"{log_path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    if not stopped and set(figures) != set(FIGURES):
        missing = ", ".join(name for name in FIGURES if name not in figures)
        raise TrialError(f"{log_path}: the run did not stop but prints no {missing}")
    return stopped, figures


def summarize(runs):
    """Summary of {run name: (stopped, figures)}: the stopped runs by name, and over the runs that ran,
    the least efficiency, the greatest drop, the greatest reverse share and the most periods."""
    if not runs:
        raise TrialError("no runs to summarize")
    stopped = sorted(name for name, (halted, _) in runs.items() if halted)
    ran = [figures for halted, figures in runs.values() if not halted]
    summary = {"runs": len(runs), "stopped": stopped}
    if ran:
        summary["efficiency_pct"] = min(figures["efficiency_pct"] for figures in ran)
        summary["drop_mv"] = max(figures["drop_mv"] for figures in ran)
        summary["reverse_pct"] = max(figures["reverse_pct"] for figures in ran)
        summary["periods"] = max(figures["periods"] for figures in ran)
    return summary


def read_runs(folder):
    runs = {}
    for run in sorted(Path(folder).iterdir()):
        if run.is_dir():
            runs[run.name] = read_run(run / "run.log")
    return runs


def with_option(deck_text, option):
    """The deck with its one .option line replaced by `.option OPTION`; a deck with no or several
    .option lines fails."""
    lines = deck_text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".option")]
    if len(found) != 1:
        raise TrialError(f"the deck holds {len(found)} .option lines, not one")
    lines[found[0]] = f".option {option}\n"
    return "".join(lines)


def bench_option(schematic_text):
    found = [line[len(".option "):].strip() for line in schematic_text.splitlines() if line.startswith(".option ")]
    if len(found) != 1:
        raise TrialError(f"the bench holds {len(found)} .option lines, not one")
    return found[0]


def table(results, chosen):
    lines = ["| Option set | Runs that stopped | Least efficiency (%) | Greatest drop (mV) | Greatest reverse share (%) | Most periods | Wall time (s) |",
             "|---|---|---|---|---|---|---|"]
    for option, summary, wall in results:
        mark = " (the bench's)" if option == chosen else ""
        stopped = f"{len(summary['stopped'])} of {summary['runs']}"
        if summary["stopped"]:
            stopped += ": " + ", ".join(summary["stopped"])
        cells = [f"{summary[name]:.6g}" if name in summary else "none ran" for name in FIGURES]
        lines.append(f"| `{option}`{mark} | {stopped} | " + " | ".join(cells) + f" | {wall:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    if shutil.which("signoff") is None:
        sys.exit("signoff is not on the path")
    if not DECK.is_file():
        sys.exit(f"{DECK.relative_to(ROOT)} is missing: run make build first")
    chosen = bench_option(SCHEMATIC.read_text())
    if chosen not in CANDIDATES:
        sys.exit(f"the bench's option set {chosen!r} is not among the candidates")
    original = DECK.read_text()
    results = []
    try:
        for option in CANDIDATES:
            DECK.write_text(with_option(original, option))
            shutil.rmtree(RUNS, ignore_errors=True)
            began = time.monotonic()
            done = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
            wall = time.monotonic() - began
            if not RUNS.is_dir():
                raise TrialError(f"signoff sim left no runs for {option} (exit {done.returncode}): {done.stderr[-500:]}")
            runs = read_runs(RUNS)
            if len(runs) != EXPECTED_RUNS:
                raise TrialError(f"{len(runs)} runs for {option}, not {EXPECTED_RUNS}")
            summary = summarize(runs)
            results.append((option, summary, wall))
            print(f"{option}: {len(summary['stopped'])} of {summary['runs']} stopped, {wall:.0f} s", flush=True)
    finally:
        DECK.unlink()
        subprocess.run(["make", "-s", str(DECK.relative_to(ROOT))], cwd=ROOT, check=True)
    header = ("# Option trial of the main bench\n\n"
              "Generated by benches/main/option_trial.py; do not edit. Each option set ran every run of "
              "`" + " ".join(COMMAND) + "` (" + str(EXPECTED_RUNS) + " runs: three corners at 2.0 and 3.0 V, "
              "and 40 mismatch samples at each corner at 2.0 V) on a machine of " + str(os.cpu_count()) + " cores, "
              "which signoff shares among its runs. A run that stopped names its folder; "
              "the figures are over the runs that ran.\n\n")
    REPORT.write_text(header + table(results, chosen))
    print(table(results, chosen))


if __name__ == "__main__":
    main()
