"""The foot well junctions added to the array's extraction."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import well_junctions as wj  # noqa: E402

EXTRACTED = """* sram_array, extracted by Magic
.subckt sram_array rwl0 wwl0 wz0 wo0 rbl0 rrbl vdd vss
X0 xr0c0_a0 wwl0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X1 xr0c1_q wz1 xr0c1_a0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X2 xr10c0_a0 xr10c0_q vss xr10c0_a0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
C0 xr0c0_a0 vss 0.2f
.ends
"""


def test_one_junction_per_access_node_with_the_cell_netlists_size():
    area, perim = wj.junction_size(ROOT / "spice" / "sram_cell.spice")
    text = wj.with_junctions(EXTRACTED, area, perim)
    added = [line for line in text.splitlines() if wj.JUNCTION in line]
    assert added == [f"xwell_r{r}c{c} vss xr{r}c{c}_a0 {wj.JUNCTION} area={area} perim={perim}"
                     for r, c in ((0, 0), (0, 1), (10, 0))]
    assert text.splitlines()[-1] == ".ends"
    assert float(area) > 0 and float(perim) > 0


def test_cell_without_the_junction_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text((ROOT / "spice" / "sram_cell.spice").read_text().replace(wj.JUNCTION, "nothing"))
    with pytest.raises(SystemExit, match="no sky130"):
        wj.junction_size(cell)


@pytest.mark.parametrize("text, message", [(EXTRACTED.replace("_a0", "_b0"), "no access node"),
                                           (EXTRACTED.replace(".ends", ""), "no .ends")])
def test_netlist_without_access_nodes_or_end_fails(text, message):
    with pytest.raises(SystemExit, match=message):
        wj.with_junctions(text, "1", "4")
