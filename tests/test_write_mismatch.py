"""The committed write_mismatch bench, and known-answer runs of its check,
scripts/check_write_mismatch.py, on waveforms with planted handshakes and faults."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import check_write_mismatch as cw  # noqa: E402
import gen_benches as gb  # noqa: E402
import gen_write_mismatch as wm  # noqa: E402
from synthetic import DAMAGES, garble, printed, simulate  # noqa: E402

VDD = 1.8
STEP_NS = 0.01

# planted times after each write's clock edge, ns; every edge is a 0.1 ns ramp
WL_UP = 2.0
WO_UP, WO_DOWN = 1.9, 2.6
SWAP = 2.8
BL_SWAP = 2.9
WZ_UP, WZ_DOWN = 3.1, 3.6
PARK = 4.0
FLIP_1, FLIP_0 = 2.2, 3.3
QB_PULL = 3.4

# what the check must find in a clean run: wl at half, band edges at 10% and 90% of vdd
T_WL = WL_UP + 0.05
T_WO_LOW = WO_DOWN + 0.09
T_WZ_UP = WZ_UP + 0.01
# the qb of a 0 over a 1 reaches 90% of its 0.2 ns ramp last
T_LAST = FLIP_0 + 0.18
WRITE_NS = T_LAST - T_WL
WO_MARGIN_PS = (BL_SWAP + 0.01 - T_WO_LOW) * 1e3
WZ_MARGIN_PS = (T_WZ_UP - (BL_SWAP + 0.09)) * 1e3
RELEASE_MARGIN_PS = (PARK + 0.01 - (WZ_DOWN + 0.09)) * 1e3

FIGURES = ["step1_ns", "swap_ns", "step2_ns"] * 2 + ["write_errors", "write_ns", "qb_step2_mv", "wo_margin_ps",
                                                     "wz_margin_ps", "release_margin_ps"]
WRITES = [data for kind, _, data in wm.SEQUENCE if kind == "write"]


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


# synthetic waveforms

class Waveform:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start_ns, level, duration_ns=0.1):
        last_t, last_v = self.points[-1]
        start_ns = max(start_ns, last_t + 1e-3)
        self.points.append((start_ns, last_v))
        self.points.append((start_ns + duration_ns, level))

    def sampled(self, times_ns):
        out = []
        points = self.points + [(times_ns[-1] + 1.0, self.points[-1][1])]
        k = 0
        for t in times_ns:
            while points[k + 1][0] < t:
                k += 1
            (t0, v0), (t1, v1) = points[k], points[k + 1]
            out.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
        return out

    def pwl(self):
        return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in self.points) + ")"


def cell_node(r, c, node):
    return cw.storage(r, c, node)


def flip(k, c, node, old, new):
    """Start and length of a storage node's ramp in write k, ns after its clock edge."""
    if new and not old:
        return (FLIP_1, 0.3) if node == "q" else (FLIP_1 - 0.1, 0.1)
    return (FLIP_0 - 0.1, 0.1) if node == "q" else (FLIP_0, 0.2)


def synthetic_waves(late=None, wrong=None, qb_left=(0.0, 0.0), shift=None, bl_late=None, still=None, douts=None):
    """The bench's two writes and read as ideal nets, by wrdata name.

    late = (write, column, node, ns) lengthens one storage node's ramp, wrong = (row, column)
    leaves one cell with the wrong value, qb_left gives each write's qb of the column writing 1
    as step 2 starts, shift = {(write, event): ns} moves a control edge, bl_late = {(write,
    column): ns} delays one bitline's swing, still = (write, net) keeps a net from moving in
    one write, and douts replaces the levels read back."""
    shift = shift or {}
    bl_late = bl_late or {}
    waves = {name: Waveform(level) for name, level in (("vdd", VDD), ("wl", 0), ("wo", 0), ("wz", 0),
                                                       ("wr_step", VDD))}
    for c in range(wm.COLUMNS):
        waves[f"bl{c}"] = Waveform(0)
        waves[f"dout{c}"] = Waveform(0)
    for c in range(wm.COLUMNS):
        for r in range(gb.WORDS):
            value = wm.stored(r, c)
            waves[cell_node(r, c, "q")] = Waveform(VDD * value)
            waves[cell_node(r, c, "qb")] = Waveform(VDD * (1 - value))

    state = list(wm.START)
    for k, data in enumerate(WRITES):
        edge = gb.edge_ns(k)

        def move(net, at, level, duration=0.1, event=None):
            if still != (k, net):
                waves[net].move(edge + at + shift.get((k, event), 0.0), level, duration)

        move("wl", WL_UP, VDD)
        move("wl", PARK + 0.5, 0)
        move("wo", WO_UP, VDD)
        move("wo", WO_DOWN, 0, event="wo_down")
        move("wr_step", SWAP, 0)
        move("wr_step", PARK + 1.0, VDD)
        move("wz", WZ_UP, VDD, event="wz_up")
        move("wz", WZ_DOWN, 0, event="wz_down")
        for c in range(wm.COLUMNS):
            bl = f"bl{c}"
            move(bl, 1.0, VDD * (1 - data[c]))
            move(bl, BL_SWAP + bl_late.get((k, c), 0.0), VDD * data[c])
            move(bl, PARK, 0, event="park")
            if data[c] == state[c]:
                continue
            for node in ("qb", "q") if data[c] else ("q", "qb"):
                start, duration = flip(k, c, node, state[c], data[c])
                if late and late[:3] == (k, c, node):
                    duration += late[3]
                level = VDD * data[c] if node == "q" else (qb_left[k] if data[c] else VDD)
                move(cell_node(wm.WORD, c, node), start, level, duration)
            if data[c]:
                move(cell_node(wm.WORD, c, "qb"), QB_PULL, 0)
            state[c] = data[c]

    for c, level in enumerate(douts or [VDD * bit for bit in wm.SECOND]):
        waves[f"dout{c}"].move(gb.edge_ns(2) + 2.0, level)
    if wrong:
        # a written cell is lost before its write window ends, another cell during the read
        r, c = wrong
        value, at = (wm.SECOND[c], gb.edge_ns(1) + 6.0) if r == wm.WORD else (wm.stored(r, c), gb.edge_ns(2) + 1.0)
        waves[cell_node(r, c, "q")].move(at, VDD * (1 - value))
        waves[cell_node(r, c, "qb")].move(at, VDD * value)
    return waves


def sampled(waves, gaps=()):
    """Columns on a 10 ps grid from 0 to the end of the run, less the points inside any gap."""
    times_ns = [k * STEP_NS for k in range(round(wm.STOP_NS / STEP_NS) + 1)]
    times_ns = [t for t in times_ns if not any(start < t < stop for start, stop in gaps)]
    columns = {"time": [t * 1e-9 for t in times_ns]}
    columns.update((name, wave.sampled(times_ns)) for name, wave in waves.items())
    return columns


def figures(waves, gaps=()):
    found, missing = cw.figures(sampled(waves, gaps), VDD)
    assert [name for name, _ in found] == FIGURES
    values = {}
    for name, value in found:
        values.setdefault(name, []).append(value)
    result = {name: value[0] if len(value) == 1 else value for name, value in values.items()}
    result["missing"] = missing
    return result


def write_waves(path, waves, drop=None):
    columns = sampled(waves)
    names = [name for name in columns if name != drop]
    text = [" ".join(["time" if name == "time" else f"v({name})" for name in names])]
    text += [" ".join(f"{value:.17e}" for value in row) for row in zip(*(columns[name] for name in names))]
    path.write_text("\n".join(text) + "\n")
    return path


def run_check(waves_file):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "check_write_mismatch.py"), str(waves_file)],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


# clean run

def test_planted_write_reads_back_its_timing():
    values = figures(synthetic_waves())
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(WRITE_NS, abs=1e-3)
    assert values["wo_margin_ps"] == pytest.approx(WO_MARGIN_PS, abs=0.5)
    assert values["wz_margin_ps"] == pytest.approx(WZ_MARGIN_PS, abs=0.5)
    assert values["release_margin_ps"] == pytest.approx(RELEASE_MARGIN_PS, abs=0.5)
    assert values["qb_step2_mv"] == pytest.approx(0, abs=0.5)
    assert values["missing"] == []


def test_parts_of_each_write_are_reported_in_order():
    values = figures(synthetic_waves(late=(1, 1, "qb", 0.5)))
    assert values["step1_ns"] == pytest.approx([T_WO_LOW - T_WL] * 2, abs=1e-3)
    assert values["swap_ns"] == pytest.approx([T_WZ_UP - T_WO_LOW] * 2, abs=1e-3)
    # the second write's qb ramp is 0.7 ns long, so it reaches 90% 0.45 ns later
    assert values["step2_ns"] == pytest.approx([T_LAST - T_WZ_UP, T_LAST + 0.45 - T_WZ_UP], abs=1e-3)


# write time

@pytest.mark.parametrize("late", [(0, 0, "qb", 0.5), (1, 1, "qb", 0.5)])
def test_late_storage_node_lengthens_the_write_in_either_write(late):
    values = figures(synthetic_waves(late=late))
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(WRITE_NS + 0.45, abs=1e-3)


@pytest.mark.parametrize("late", [(0, 0, "q"), (0, 1, "q"), (1, 2, "qb"), (1, 1, "qb"), (0, 2, "qb")])
def test_one_slow_storage_node_sets_the_write_time(late):
    k, c, node = late
    old = wm.START[c] if k == 0 else WRITES[0][c]
    start, duration = flip(k, c, node, old, WRITES[k][c])
    values = figures(synthetic_waves(late=(k, c, node, 1.5)))
    assert values["write_ns"] == pytest.approx(max(T_LAST, start + 0.9 * (duration + 1.5)) - T_WL, abs=1e-3)


@pytest.mark.parametrize("k", [0, 1])
def test_wordline_that_never_rises_leaves_the_figures_failed(tmp_path, k):
    waves = synthetic_waves(still=(k, "wl"))
    values = figures(waves)
    assert values["write_ns"] >= 1000
    assert values["wo_margin_ps"] <= -9e4
    assert "the wordline rise" in values["missing"]
    run = run_check(write_waves(tmp_path / "waves.txt", waves))
    assert run.returncode != 0
    assert dict(printed(run))["write_ns"] >= 1000


# qb at the start of step 2

def test_qb_left_high_is_reported():
    values = figures(synthetic_waves(qb_left=(0.3, 0.3)))
    assert values["qb_step2_mv"] == pytest.approx(300, abs=0.5)
    assert values["write_ns"] == pytest.approx(WRITE_NS, abs=1e-3)


@pytest.mark.parametrize("qb_left", [(0.3, 0.1), (0.1, 0.3)])
def test_highest_qb_of_the_two_writes_is_reported(qb_left):
    assert figures(synthetic_waves(qb_left=qb_left))["qb_step2_mv"] == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("qb_left", [(-0.2, -0.25), (-0.25, -0.2)])
def test_qb_below_ground_keeps_its_sign(qb_left):
    assert figures(synthetic_waves(qb_left=qb_left))["qb_step2_mv"] == pytest.approx(-200, abs=0.5)


def test_wz_that_never_rises_leaves_the_figures_failed():
    values = figures(synthetic_waves(still=(1, "wz")))
    assert values["qb_step2_mv"] >= 9e3
    assert values["wz_margin_ps"] <= -9e4
    assert "the wz rise" in values["missing"]


# handshake margins

@pytest.mark.parametrize("k", [0, 1])
def test_late_wo_fall_narrows_the_wo_margin_in_either_write(k):
    values = figures(synthetic_waves(shift={(k, "wo_down"): 0.05}))
    assert values["wo_margin_ps"] == pytest.approx(WO_MARGIN_PS - 50, abs=0.5)
    assert values["wz_margin_ps"] == pytest.approx(WZ_MARGIN_PS, abs=0.5)
    assert values["release_margin_ps"] == pytest.approx(RELEASE_MARGIN_PS, abs=0.5)


def test_wo_falling_after_the_bitline_rises_gives_a_negative_margin():
    values = figures(synthetic_waves(shift={(0, "wo_down"): 0.3}))
    assert values["wo_margin_ps"] == pytest.approx(WO_MARGIN_PS - 300, abs=0.5)
    assert values["wo_margin_ps"] < 0
    assert values["missing"] == []


@pytest.mark.parametrize("late", [(0, 0), (0, 2), (1, 0), (1, 2)])
def test_slowest_bitline_swing_narrows_the_wz_margin(late):
    values = figures(synthetic_waves(bl_late={late: 0.04}))
    assert values["wz_margin_ps"] == pytest.approx(WZ_MARGIN_PS - 40, abs=0.5)
    # a late rise of the column writing 1 widens the wo margin of its own write only
    assert values["wo_margin_ps"] == pytest.approx(WO_MARGIN_PS, abs=0.5)


@pytest.mark.parametrize("k", [0, 1])
def test_late_wz_fall_narrows_the_release_margin_in_either_write(k):
    values = figures(synthetic_waves(shift={(k, "wz_down"): 0.08}))
    assert values["release_margin_ps"] == pytest.approx(RELEASE_MARGIN_PS - 80, abs=0.5)
    assert values["wo_margin_ps"] == pytest.approx(WO_MARGIN_PS, abs=0.5)
    assert values["wz_margin_ps"] == pytest.approx(WZ_MARGIN_PS, abs=0.5)


@pytest.mark.parametrize("k", [0, 1])
def test_early_park_narrows_the_release_margin(k):
    values = figures(synthetic_waves(shift={(k, "park"): -0.1}))
    assert values["release_margin_ps"] == pytest.approx(RELEASE_MARGIN_PS - 100, abs=0.5)


@pytest.mark.parametrize("net", ["bl2", "wr_step", "wo"])
def test_handshake_edge_that_never_comes_leaves_the_margins_failed(net):
    values = figures(synthetic_waves(still=(1, net)))
    assert all(values[f"{name}_margin_ps"] <= -9e4 for name in ("wo", "wz", "release"))
    assert "a handshake edge" in values["missing"]


# errors

@pytest.mark.parametrize("wrong", [(wm.WORD, 2), (0, 1)])
def test_wrong_stored_value_is_an_error(wrong):
    assert figures(synthetic_waves(wrong=wrong))["write_errors"] == 1


@pytest.mark.parametrize("column", [0, 2])
def test_wrong_bit_read_back_is_an_error(column):
    douts = [VDD * bit for bit in wm.SECOND]
    douts[column] = VDD - douts[column]
    assert figures(synthetic_waves(douts=douts))["write_errors"] == 1


def test_output_at_mid_rail_is_an_error():
    assert figures(synthetic_waves(douts=[VDD / 2] * wm.COLUMNS))["write_errors"] == wm.COLUMNS


@pytest.mark.parametrize("k", [0, 1, 2])
def test_tail_without_a_time_point_is_an_error(k):
    stop = gb.edge_ns(k + 1) - 1.0 if k < 2 else wm.STOP_NS
    values = figures(synthetic_waves(), gaps=[(stop - 0.45, stop + 0.05 * (k < 2))])
    assert values["write_errors"] == 1


# files

def test_clean_run_through_the_file(tmp_path):
    run = run_check(write_waves(tmp_path / "waves.txt", synthetic_waves(late=(0, 2, "qb", 0.5))))
    assert run.returncode == 0, run.stderr
    found = printed(run)
    assert [name for name, _ in found] == FIGURES
    values = dict(found)
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(WRITE_NS + 0.45, abs=1e-3)
    assert values["wz_margin_ps"] == pytest.approx(WZ_MARGIN_PS, abs=0.5)


def test_missing_file_fails(tmp_path):
    run = run_check(tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "write_errors" not in run.stdout


@pytest.mark.parametrize("drop", ["wz", "bl2", cell_node(wm.WORD, 1, "qb"), cell_node(0, 2, "q"), "dout1", "vdd",
                                  "wr_step"])
def test_missing_column_fails(tmp_path, drop):
    run = run_check(write_waves(tmp_path / "waves.txt", synthetic_waves(), drop=drop))
    assert run.returncode != 0
    assert drop in run.stderr
    assert "write_errors" not in run.stdout


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    waves_file = write_waves(tmp_path / "waves.txt", synthetic_waves())
    lines = garble(waves_file.read_text().splitlines(), damage, "v(bl2)", "v(bl1)")
    waves_file.write_text("\n".join(lines) + "\n")
    run = run_check(waves_file)
    assert run.returncode != 0
    assert "write_errors" not in run.stdout


# the deck and its post script

def test_deck_saves_exactly_what_its_check_reads():
    read = set()

    class Recorder(dict):
        def __getitem__(self, name):
            read.add(name)
            return super().__getitem__(name)

    cw.figures(Recorder(sampled(synthetic_waves())), VDD)
    text = (ROOT / "benches" / "write_mismatch.sp").read_text()
    saved = re.findall(r"v\(([^)]+)\)", "".join(re.findall(r"(?m)^save (.*)$", text)))
    assert sorted(saved) == sorted(read - {"time"} | {"vdd"})
    assert "let " not in text and "meas " not in text
    assert f"wrdata {wm.WAVES} all" in text


def test_post_script_reads_the_file_the_deck_writes():
    config = tomllib.loads((ROOT / "signoff" / "sram16x16.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "write_mismatch")
    assert bench["post"] == f"python3 scripts/check_write_mismatch.py $SIGNOFF_DIR/{wm.WAVES}"


def test_ngspice_wrdata_of_the_bench_save_lines_gives_planted_times(tmp_path):
    """The control lines of the deck, on sources that stand for its nets and cells."""
    waves = synthetic_waves(late=(1, 1, "qb", 0.5), qb_left=(0.1, 0.2))
    cells = {name: wave for name, wave in waves.items() if "." in name}
    out = ["synthetic write_mismatch nets", f".param vdd={VDD}"]
    for n, (name, wave) in enumerate(cells.items()):
        instance, pin = name.split(".")
        out += [f".subckt fake{n} ground", f"v{pin} {pin} ground {wave.pwl()}", ".ends", f"{instance} 0 fake{n}"]
    out += [f"v{name} {name} 0 {wave.pwl()}" for name, wave in waves.items() if name not in cells]
    deck = (ROOT / "benches" / "write_mismatch.sp").read_text()
    out += deck[deck.index(".control"):deck.index(".endc")].splitlines()
    out += [".endc", ".end"]
    run = simulate("\n".join(out) + "\n", tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]
    check = run_check(tmp_path / wm.WAVES)
    assert check.returncode == 0, check.stderr
    values = dict(printed(check))
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(WRITE_NS + 0.45, abs=2e-3)
    assert values["qb_step2_mv"] == pytest.approx(200, abs=1)
    assert values["wo_margin_ps"] == pytest.approx(WO_MARGIN_PS, abs=2)
    assert values["wz_margin_ps"] == pytest.approx(WZ_MARGIN_PS, abs=2)
    assert values["release_margin_ps"] == pytest.approx(RELEASE_MARGIN_PS, abs=2)
