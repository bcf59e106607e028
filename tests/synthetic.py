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


def bench_environment(monkeypatch, folder, pdk_root):
    """What signoff gives a command bench run in folder at corner 'test': empty header and cells."""
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "test")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))


def printed(run):
    """Every figure printed as name = number, in order."""
    return [(name, float(value)) for name, value in FIGURE.findall(run.stdout)]


DAMAGES = ["short row", "long row", "word", "nan", "empty", "header only", "no header", "backwards", "twice"]


def garble(lines, damage, column, other):
    """A wrdata file's lines with one kind of damage; twice names column as other in the header."""
    lines = list(lines)
    middle = len(lines) // 2
    if damage == "short row":
        lines[middle] = lines[middle].rsplit(" ", 1)[0]
    elif damage == "long row":
        lines[middle] += " 0.0"
    elif damage == "word":
        lines[middle] = lines[middle].replace(" ", " x", 1)
    elif damage == "nan":
        lines[middle] = lines[middle].rsplit(" ", 1)[0] + " nan"
    elif damage == "empty":
        lines = []
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "backwards":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif damage == "twice":
        lines[0] = lines[0].replace(column, other)
    return lines
