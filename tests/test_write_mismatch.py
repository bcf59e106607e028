"""The committed write_mismatch bench, and known-answer runs of its checks on waveforms with
planted handshakes and faults."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as gb  # noqa: E402
import gen_write_mismatch as wm  # noqa: E402
from synthetic import printed, simulate  # noqa: E402

VDD = 1.8

# planted times after each write's clock edge, ns; every edge is a 0.1 ns ramp
WL_UP = 2.0
WO_UP, WO_DOWN = 1.9, 2.6
SWAP = 2.8
BL_SWAP = 2.9
WZ_UP, WZ_DOWN = 3.1, 3.6
PARK = 3.9
FLIP_1, FLIP_0 = 2.2, 3.3


def test_bench_is_current(tmp_path):
    out = tmp_path / "write_mismatch.sp"
    subprocess.run([sys.executable, "scripts/gen_write_mismatch.py", "-o", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "benches/write_mismatch.sp").read_text()
    for name in ("columns.spice", "stored_words.spice"):
        assert (tmp_path / wm.FOLDER / name).read_text() == (ROOT / "benches" / wm.FOLDER / name).read_text()


def deck_text():
    """The bench with its own include files typed in."""
    def inline(match):
        return (ROOT / match[1]).read_text()
    return re.sub(r"(?m)^\.include \$ROOT/(benches/\S+)$", inline, (ROOT / "benches/write_mismatch.sp").read_text())


def test_bench_holds_full_columns_and_one_written_row():
    text = deck_text()
    cells = re.findall(r"^xr(\d+)c(\d+) (\S+) (\S+) (\S+) bl(\d+) rbl(\d+) vdd 0 sram_cell$", text, re.M)
    assert len(cells) == gb.WORDS * wm.COLUMNS
    for r, c, wl, wz, wo, bl, rbl in cells:
        assert bl == rbl == c
        assert (wl, wz, wo) == (("wl", "wz", "wo") if int(r) == wm.WORD else ("0", "0", "0"))
    replicas = re.findall(r"^xr(\d+)p\d+ (\S+) rrbl vdd 0 sram_replica$", text, re.M)
    assert len(replicas) == gb.WORDS * 2
    assert all((line == "wl") == (int(r) == wm.WORD) for r, line in replicas)
    assert not re.search(r"\bm\s*=", text, re.I)
    assert "uic" in text


class Waveform:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start_ns, level, duration_ns=0.1):
        last_t, last_v = self.points[-1]
        self.points.append((max(start_ns, last_t + 1e-3), last_v))
        self.points.append((max(start_ns, last_t + 1e-3) + duration_ns, level))

    def source(self, name):
        return f"v{name} {name} 0 pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in self.points) + ")"


def node(r, c, name):
    return f"{name}{r}_{c}"


def synthetic_deck(late_ns=0.0, wrong=None, drop=None, qb_left=0.0):
    """The bench's two writes and read as ideal waveforms. late_ns delays the last storage node
    of the second write, wrong = (row, column) leaves one cell with the wrong value, drop leaves
    a node out, and qb_left is the qb of a column writing 1 when wz rises."""
    waves = {name: Waveform(level) for name, level in (("wl", 0), ("wo", 0), ("wz", 0), ("wr_step", VDD))}
    for c in range(wm.COLUMNS):
        waves[f"bl{c}"] = Waveform(0)
        waves[f"dout{c}"] = Waveform(0)
    for c in range(wm.COLUMNS):
        for r in range(gb.WORDS):
            value = wm.stored(r, c)
            waves[node(r, c, "q")] = Waveform(VDD * value)
            waves[node(r, c, "qb")] = Waveform(VDD * (1 - value))

    state = list(wm.START)
    writes = [data for kind, _, data in wm.SEQUENCE if kind == "write"]
    for k, data in enumerate(writes):
        edge = gb.edge_ns(k)
        waves["wl"].move(edge + WL_UP, VDD)
        waves["wl"].move(edge + PARK + 0.5, 0)
        waves["wo"].move(edge + WO_UP, VDD)
        waves["wo"].move(edge + WO_DOWN, 0)
        waves["wr_step"].move(edge + SWAP, 0)
        waves["wr_step"].move(edge + PARK + 1.0, VDD)
        waves["wz"].move(edge + WZ_UP, VDD)
        waves["wz"].move(edge + WZ_DOWN, 0)
        for c in range(wm.COLUMNS):
            bl = waves[f"bl{c}"]
            bl.move(edge + 1.0, VDD * (1 - data[c]))
            bl.move(edge + BL_SWAP, VDD * data[c])
            bl.move(edge + PARK, 0)
            q, qb = waves[node(wm.WORD, c, "q")], waves[node(wm.WORD, c, "qb")]
            last = late_ns if k == 1 else 0.0
            if data[c] and not state[c]:
                qb.move(edge + FLIP_1 - 0.1, qb_left)
                q.move(edge + FLIP_1, VDD, 0.3)
            elif not data[c] and state[c]:
                q.move(edge + FLIP_0 - 0.1, 0)
                qb.move(edge + FLIP_0, VDD, 0.2 + last)
            state[c] = data[c]
    for c in range(wm.COLUMNS):
        waves[f"dout{c}"].move(gb.edge_ns(2) + 2.0, VDD * wm.SECOND[c])
    if wrong:
        # a written cell is lost before its write window ends, another cell during the read
        r, c = wrong
        value, at = (wm.SECOND[c], gb.edge_ns(1) + 6.0) if r == wm.WORD else (wm.stored(r, c), gb.edge_ns(2) + 1.0)
        waves[node(r, c, "q")].move(at, VDD * (1 - value))
        waves[node(r, c, "qb")].move(at, VDD * value)

    out = ["synthetic write_mismatch waveforms", f".param vdd={VDD}", ".csparam vdd_v={vdd}"]
    out += [wave.source(name) for name, wave in waves.items() if name != drop]
    out.append(".control")
    out.append(f"tran 20p {wm.STOP_NS}n")
    out.extend(wm.checks(cell=node))
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def figures(deck_text, tmp_path):
    run = simulate(deck_text, tmp_path, timeout=300)
    return dict(printed(run)), run


def test_planted_write_reads_back_its_timing(tmp_path):
    values, run = figures(synthetic_deck(), tmp_path)
    assert values["write_errors"] == 0, run.stdout
    # the qb of a 0 over a 1 reaches 90% of its 0.2 ns ramp, 50% into the 0.1 ns wl ramp
    assert values["write_ns"] == pytest.approx(FLIP_0 + 0.18 - (WL_UP + 0.05), abs=2e-3)
    assert values["wo_margin_ps"] == pytest.approx((BL_SWAP + 0.01 - (WO_DOWN + 0.09)) * 1e3, abs=2)
    assert values["wz_margin_ps"] == pytest.approx((WZ_UP + 0.01 - (BL_SWAP + 0.09)) * 1e3, abs=2)
    assert values["release_margin_ps"] == pytest.approx((PARK + 0.01 - (WZ_DOWN + 0.09)) * 1e3, abs=2)
    assert values["qb_step2_mv"] == pytest.approx(0, abs=1)


def test_late_storage_node_lengthens_the_write(tmp_path):
    values, _ = figures(synthetic_deck(late_ns=0.5), tmp_path)
    assert values["write_ns"] == pytest.approx(FLIP_0 + 0.18 + 0.45 - (WL_UP + 0.05), abs=2e-3)


def test_qb_left_high_is_reported(tmp_path):
    values, _ = figures(synthetic_deck(qb_left=0.3), tmp_path)
    assert values["qb_step2_mv"] == pytest.approx(300, abs=2)


@pytest.mark.parametrize("wrong", [(wm.WORD, 2), (0, 1)])
def test_wrong_stored_value_is_an_error(tmp_path, wrong):
    values, _ = figures(synthetic_deck(wrong=wrong), tmp_path)
    assert values["write_errors"] >= 1


@pytest.mark.parametrize("drop", ["wz", "bl2", node(wm.WORD, 1, "qb")])
def test_missing_node_leaves_the_figures_failed(tmp_path, drop):
    values, run = figures(synthetic_deck(drop=drop), tmp_path)
    failed = values.get("write_errors", 1) >= 1 or values.get("write_ns", 1e3) > 1.5
    failed = failed or values.get("wz_margin_ps", -1) < 0
    assert failed, run.stdout
