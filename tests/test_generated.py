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
        assert pins.split() == [f"rwl{r}", f"wwl{r}", f"wz{c}", f"wo{c}", f"rbl{c}", "vdd", "vss"]
    assert not re.search(r"\bm\s*=", text, re.I)


def test_benches_are_current(tmp_path):
    for script in ("scripts/gen_benches.py", "scripts/gen_energy.py"):
        subprocess.run([sys.executable, script, "--folder", str(tmp_path)], cwd=ROOT, check=True)
    written = sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())
    assert written == ["energy.sp", "energy/split_macro.spice", "energy/stored_words.spice", "macro.sp",
                       "macro/hold_state.spice", "margin.sp", "margin/columns.spice", "margin/probes.spice",
                       "margin/stored_words.spice",
                       "power_up.sp", "retention.sp", "standby.sp", "standby/stored_words.spice"]
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_generated_files_name_their_script():
    for path in sorted((ROOT / "benches").rglob("*")):
        if path.suffix in (".sp", ".spice") and "written by" in path.read_text():
            head = path.read_text().splitlines()[:3]
            assert any(line.startswith("* written by scripts/") for line in head), path


def test_generated_decks_are_short():
    for name in ("macro", "standby", "margin", "retention", "energy", "power_up"):
        lines = (ROOT / "benches" / f"{name}.sp").read_text().count("\n")
        assert lines <= 300, f"{name}.sp has {lines} lines"


def test_write_mismatch_deck_is_short():
    assert (ROOT / "benches" / "write_mismatch.sp").read_text().count("\n") <= 300


def test_macro_deck_saves_only_what_its_check_reads():
    text = (ROOT / "benches" / "macro.sp").read_text()
    assert "let " not in text and "meas " not in text
    assert "wrdata pattern_waves.txt all" in text
