import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(pdk_root, *targets):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-n", *targets], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def ci_message(start):
    """The message that .ci/run prints for the same case"""
    [message] = re.findall(rf'echo "({re.escape(start)}[^"]*)"', (ROOT / ".ci/run").read_text())
    return message


@pytest.mark.parametrize("targets", [(), ("build",), ("test",), ("build/gds/mos_nhv_nf4.gds",)])
def test_make_stops_without_a_kit(targets):
    done = make(None, *targets)
    assert done.returncode == 2 and not done.stdout
    assert ci_message("PDK_ROOT is not set") in done.stderr


def test_make_stops_on_a_folder_without_the_kit(tmp_path):
    done = make(tmp_path / "nokit", "build")
    assert done.returncode == 2 and not done.stdout
    expected = ci_message("PDK_ROOT=$PDK_ROOT holds no").replace("$PDK_ROOT", str(tmp_path / "nokit"))
    assert expected in done.stderr


def test_clean_needs_no_kit():
    done = make(None, "clean")
    assert done.returncode == 0 and done.stdout.strip() == "rm -rf build"


def test_kitrules_reads_every_layout_that_build_makes():
    done = make(os.environ["PDK_ROOT"], "kitrules")
    assert done.returncode == 0
    [command] = [line for line in done.stdout.splitlines() if "-m aldlay.rules" in line]
    built = {f"build/gds/{script.stem}.gds" for script in (ROOT / "layout").glob("*.py")}
    assert built and built <= set(command.split())
    assert "-m aldlay.rules" in make(os.environ["PDK_ROOT"], "test").stdout
