import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


def test_readme_example_draws_a_device(tmp_path):
    blocks = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
    assert len(blocks) == 1
    script = tmp_path / "example.py"
    script.write_text(blocks[0])
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(script)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    layout = db.Layout()
    layout.read(str(tmp_path / "build/gds/nmos_example.gds"))
    top = layout.top_cell()
    labels = {shape.text_string for layer in layout.layer_indexes() for shape in top.shapes(layer).each() if shape.is_text()}
    assert top.name == "nmos_example"
    assert {"D", "G", "S", "B"} <= labels
