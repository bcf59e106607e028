"""Running a deck of synthetic sources through ngspice and reading what it printed."""

import re
import shutil
import subprocess

import pytest

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def simulate(deck_text, tmp_path, timeout=600):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "synthetic.sp"
    deck.write_text(deck_text)
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=timeout)


def printed(run):
    """Every figure printed as name = number, in order."""
    return [(name, float(value)) for name, value in FIGURE.findall(run.stdout)]
