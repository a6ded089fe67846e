import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# each note holds one example and the line that it prints
@pytest.mark.parametrize("note", ["doc/route.md", "doc/matching.md"])
def test_example_prints_what_the_note_says(note):
    text = (ROOT / note).read_text()
    blocks = re.findall(r"```python\n(.*?)```", text, re.S)
    printed = re.findall(r"It prints `([^`]*)`", text)
    assert len(blocks) == 1 and len(printed) == 1
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", blocks[0]], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == printed[0]
