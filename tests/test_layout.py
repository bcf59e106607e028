"""The array script places every cell, labels every port, draws the schematic's sizes, and gives
the foot well's junction its drawn size."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
JUNCTION = "sky130_fd_pr__model__parasitic__diode_pd2nw"

# pytest runs in a venv without KLayout, so the layout is read by the system's python3
READ = """
import json, sys
import klayout.db as db
sys.path.insert(0, "layout")
import sram_array

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("sram_array")
counts = {}
for instance in top.each_inst():
    counts[instance.cell.name] = counts.get(instance.cell.name, 0) + instance.size()
texts = set()
for index in layout.layer_indexes():
    for text in db.Texts(top.shapes(index)).each():
        texts.add(text.string)

# the foot's well is the n-well that lies wholly inside the cell
cell = layout.cell("sram_cell")
plan = sram_array.PLAN
wells = db.Region(cell.begin_shapes_rec(layout.layer(64, 20))).merged()
inside = db.Box(0, 0, round(plan.width / layout.dbu), round(plan.height / layout.dbu))
feet = [well for well in wells.each() if inside.contains(well.bbox().p1) and inside.contains(well.bbox().p2)]
print(json.dumps({
    "counts": counts,
    "texts": sorted(texts),
    "sizes": sram_array.SIZES,
    "pitch": [plan.width, plan.height],
    "feet": [[well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu] for well in feet],
}))
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    python = shutil.which("python3")
    if not python or subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode:
        pytest.skip("the system's python3 has no klayout module")
    folder = tmp_path_factory.mktemp("layout")
    gds = folder / "sram_array.gds"
    subprocess.run([python, "layout/sram_array.py", "-o", str(gds)], cwd=ROOT, check=True)
    found = json.loads(subprocess.run([python, "-c", READ, str(gds)], cwd=ROOT, check=True, capture_output=True, text=True).stdout)
    found["lvs"] = (folder / "lvs" / "sram_cell.spice").read_text()
    return found


def devices(text):
    """{name: {parameter: value}} of the kit devices in a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and any(word.startswith("sky130_fd_pr__") for word in words):
            found[words[0].lower()] = dict(re.findall(r"(\w+)=([\d.]+)", line))
    return found


def subckt(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)[0]


def test_every_cell_is_placed(drawn):
    ports = int(re.search(r"^REPLICA_PORTS = (\d+)", (ROOT / "scripts/gen_array.py").read_text(), re.M)[1])
    assert drawn["counts"] == {"sram_cell": 256, "sram_replica": 16 * ports}


def test_every_port_is_labelled(drawn):
    ports = re.search(r"^\.subckt sram_array (.*)$", (ROOT / "spice/sram_array.spice").read_text(), re.M)[1]
    assert set(drawn["texts"]) == set(ports.split())


def test_sizes_are_the_schematic(drawn):
    schematic = devices((ROOT / "spice/sram_cell.spice").read_text())
    drawn_sizes = {f"x{name}": [float(value) for value in size] for name, size in drawn["sizes"].items()}
    assert {name: [float(schematic[name]["w"]), float(schematic[name]["l"])] for name in drawn_sizes} == drawn_sizes
    assert set(schematic) == set(drawn_sizes) | {"xdwell"}


def test_pitch_is_within_the_target(drawn):
    width, height = drawn["pitch"]
    assert width * height <= 25


def test_junction_is_the_drawn_well(drawn):
    assert len(drawn["feet"]) == 1
    area, perimeter = drawn["feet"][0]
    cell = devices((ROOT / "spice/sram_cell.spice").read_text())["xdwell"]
    control = (ROOT / "spice/control.spice").read_text()
    replica = devices(subckt(control, "ctl_write_replica"))["xdwell"]
    load = devices(subckt(control, "ctl_write_load"))["xdwell"]
    for junction in (cell, replica, load):
        assert float(junction["area"]) == pytest.approx(area, abs=1e-4)
        assert float(junction["perim"]) == pytest.approx(perimeter, abs=1e-4)


def test_lvs_view_is_the_cell_less_its_junction(drawn):
    cell = (ROOT / "spice/sram_cell.spice").read_text().splitlines()
    kept = [line for line in cell if JUNCTION not in line]
    assert len(kept) == len(cell) - 1
    assert drawn["lvs"].splitlines() == kept
