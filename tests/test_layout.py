"""The array script places every cell and labels every port of sram_array."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# pytest runs in a venv without KLayout, so the layout is read by the system's python3
READ = """
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("sram_array")
counts = {}
for instance in top.each_inst():
    name = instance.cell.name
    counts[name] = counts.get(name, 0) + instance.size()
print(counts.get("sram_cell", 0), counts.get("sram_replica", 0))
texts = set()
for index in layout.layer_indexes():
    for text in db.Texts(top.shapes(index)).each():
        texts.add(text.string)
print(" ".join(sorted(texts)))
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    python = shutil.which("python3")
    if not python or subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode:
        pytest.skip("the system's python3 has no klayout module")
    gds = tmp_path_factory.mktemp("layout") / "sram_array.gds"
    subprocess.run([python, "layout/sram_array.py", "-o", str(gds)], cwd=ROOT, check=True)
    lines = subprocess.run([python, "-c", READ, str(gds)], check=True, capture_output=True, text=True).stdout.split("\n")
    return lines


def test_every_cell_is_placed(drawn):
    ports = int(re.search(r"^REPLICA_PORTS = (\d+)", (ROOT / "scripts/gen_array.py").read_text(), re.M)[1])
    assert drawn[0].split() == ["256", str(16 * ports)]


def test_every_port_is_labelled(drawn):
    subckt = re.search(r"^\.subckt sram_array (.*)$", (ROOT / "spice/sram_array.spice").read_text(), re.M)[1]
    assert set(drawn[1].split()) == set(subckt.split())
