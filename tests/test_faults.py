import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml"))
FAULTS = [(path.stem, fault) for path in CONFIGURATIONS if not path.stem.endswith(".limits")
          for fault in tomllib.loads(path.read_text()).get("fault", [])]


@pytest.mark.parametrize("configuration, fault", FAULTS, ids=[fault["name"] for _, fault in FAULTS])
def test_fault_patch(configuration, fault, tmp_path):
    patch = ROOT / fault["patch"]
    head = patch.read_text().splitlines()[0].lower()
    assert head.startswith("deliberate test bug"), head
    assert shutil.which("patch")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-s", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("configuration, fault", FAULTS, ids=[fault["name"] for _, fault in FAULTS])
def test_fault_builds_only_views(configuration, fault):
    """A fault's build names file targets of the Makefile, and never one that signs off."""
    words = fault["build"].split()
    assert words[0] == "make" and len(words) > 1
    targets = words[1:]
    assert all(re.fullmatch(r"build/(gds|netlist)/\w+\.(gds|spice)", target) for target in targets), targets
    done = subprocess.run(["make", "-n", *targets], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "signoff" not in done.stdout


def test_every_patch_has_an_entry():
    named = {Path(fault["patch"]).name for _, fault in FAULTS}
    assert {path.name for path in (ROOT / "tests/faults").glob("*.patch")} == named


COMMANDS = [(name, fault) for name, fault in FAULTS if "command" in fault]


@pytest.mark.parametrize("configuration, fault", COMMANDS, ids=[fault["name"] for _, fault in COMMANDS])
def test_fault_command_only_checks(configuration, fault):
    """A fault's own check is a make target that neither builds nor signs off."""
    words = fault["command"].split()
    assert words[0] == "make" and fault.get("says")
    done = subprocess.run(["make", "-n", *words[1:]], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "signoff" not in done.stdout and "layout/" not in done.stdout and "xschem" not in done.stdout
