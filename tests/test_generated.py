"""The committed array netlist and benches equal what their scripts write now."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_array_netlist_is_current(tmp_path):
    out = tmp_path / "sram_array.spice"
    subprocess.run([sys.executable, "scripts/gen_array.py", "-o", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "spice/sram_array.spice").read_text()


def test_array_has_one_instance_per_cell():
    text = (ROOT / "spice/sram_array.spice").read_text()
    cells = re.findall(r"^(xr(\d+)c(\d+)) (.*) sram_cell$", text, re.M)
    assert len(cells) == 256
    assert {(int(r), int(c)) for _, r, c, _ in cells} == {(r, c) for r in range(16) for c in range(16)}
    for _, r, c, pins in cells:
        assert pins.split() == [f"wl{r}", f"wz{r}", f"wo{r}", f"bl{c}", f"rbl{c}", "vdd", "vss"]
    assert not re.search(r"\bm\s*=", text, re.I)


def test_benches_are_current(tmp_path):
    for script in ("scripts/gen_benches.py", "scripts/gen_energy.py"):
        subprocess.run([sys.executable, script, "--folder", str(tmp_path)], cwd=ROOT, check=True)
    written = sorted(p.name for p in tmp_path.glob("*.sp"))
    assert written == ["energy.sp", "macro.sp", "margin.sp", "power_up.sp", "retention.sp", "standby.sp"]
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
