"""Figures that a deck printed into its run log, and the files of a signoff run folder."""

import math
import os
import re
from pathlib import Path


class RunLogError(ValueError):
    pass


def read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunLogError(f"{path}: cannot read the log ({error.strerror})") from None


def printed(text, name):
    """The first number of the last line that the deck printed as 'name = number'"""
    lines = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text, re.MULTILINE)
    if not lines:
        raise RunLogError(f"the deck did not print {name}")
    try:
        value = float(lines[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RunLogError(f"the deck did not print a number for {name}: {lines[-1]!r}")
    return value


def run_files(options, defaults):
    """Fills each path option left unset with its file in $SIGNOFF_DIR, the folder of the run"""
    folder = os.environ.get("SIGNOFF_DIR")
    for name, default in defaults.items():
        if getattr(options, name) is None:
            if not folder:
                raise RunLogError(f"SIGNOFF_DIR is not set and --{name} is not given")
            setattr(options, name, Path(folder) / default)
    return options
