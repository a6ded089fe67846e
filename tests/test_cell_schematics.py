import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
spec = importlib.util.spec_from_file_location("test_cell_schematics", ROOT / "cells/test_cell_schematics.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


@pytest.mark.parametrize("name", generator.CELLS)
def test_schematic_is_what_its_generator_types_out(name):
    assert (ROOT / "cells" / f"{name}.sch").read_text() == generator.schematic(name)


@pytest.mark.parametrize("name", generator.CELLS)
def test_cell_is_built_and_signed_off(name):
    makefile = (ROOT / "Makefile").read_text()
    assert name in makefile.split("PRIMITIVE_CELLS :=")[1].split("CELLS :=")[0].split()
    assert f'"{name}"' in (ROOT / "signoff/primitives.toml").read_text()
