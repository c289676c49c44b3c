import ast
import dataclasses
import pathlib
import re
import shutil
import subprocess

import pytest

from rangetrim.cells import BUFFER
from rangetrim.sizing.buffer import currents

ROOT = pathlib.Path(__file__).resolve().parents[1]
WIDENED = ROOT / "tests" / "faults" / "widened_tail.patch"


@pytest.fixture
def patched(tmp_path):
    (tmp_path / "rangetrim").mkdir()
    shutil.copy(ROOT / "rangetrim" / "cells.py", tmp_path / "rangetrim" / "cells.py")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(WIDENED)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "rangetrim" / "cells.py").read_text()


def test_widened_tail_draws_what_its_first_lines_say(patched):
    head = WIDENED.read_text().split("\n---", 1)[0]
    assert "deliberate test bug" in head.lower()
    assert "spec:supply_typical" in head

    legs = ast.literal_eval(re.search(r'gate="PBIAS", legs=(\(.*?\)\)),', patched)[1])
    widened = dataclasses.replace(BUFFER, sources=dataclasses.replace(BUFFER.sources, legs=legs))
    before, after = currents(BUFFER), currents(widened)
    assert after["tail"] / before["tail"] == pytest.approx(4.0)
    assert after["second"] == pytest.approx(before["second"])
    assert (after["tail"] - before["tail"]) * 1e6 == pytest.approx(12.0)
    assert "four times" in head and "12 uA more" in head
    assert f"{after['tail'] * 1e6:g} uA instead of {before['tail'] * 1e6:g} uA" in head
