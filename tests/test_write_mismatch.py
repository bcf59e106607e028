"""The committed write_mismatch bench, and known-answer runs of its check,
scripts/check_write_mismatch.py, on waveforms with planted writes and faults."""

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

# planted times after each write's clock edge, ns; every edge but a storage node's rise is a
# 0.1 ns ramp, so a line is at half supply 0.05 ns after it starts
LINE_UP, WWL_UP = 1.0, 1.1
FALL = 1.2
RISE, RISE_NS = 1.15, 0.4
LINE_DOWN, WWL_DOWN = 2.5, 3.5
REPLICA_UP, REPLICA_DOWN = 1.3, 2.9

# levels, V: a low left by a write, and the replica's after its 0-write
FRESH = -0.3
REPLICA_LOW = -0.2
SETTLED = 0.0

T_WWL = WWL_UP + 0.05

FIGURES = (["write_errors", "write_ns"] + ["fresh_low_mv"] * wm.COLUMNS + ["replica_low_mv"] * 2
           + ["replica_lead_mv", "release_ps", "wwl_lag_ps"])
WRITES = [data for kind, _, data in wm.SEQUENCE if kind == "write"]


def rise_to(level, start_level, length=RISE_NS):
    """Time from a rising node's start to the level on a straight ramp to vdd."""
    return length * (level - start_level) / (VDD - start_level)


def write_ns(k, length=RISE_NS):
    start_level = SETTLED if k == 0 else FRESH
    return RISE + rise_to(0.9 * VDD, start_level, length) - T_WWL


def release_ps(k, length=RISE_NS):
    start_level = SETTLED if k == 0 else FRESH
    return (LINE_DOWN + 0.05 - RISE - rise_to(VDD / 2, start_level, length)) * 1e3


WWL_LAG_PS = (WWL_DOWN - LINE_DOWN) * 1e3


# the bench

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
    cells = re.findall(r"^xr(\d+)c(\d+) (\S+) (\S+) wz(\d+) wo(\d+) rbl(\d+) vdd 0 sram_cell$", text, re.M)
    assert len(cells) == gb.WORDS * wm.COLUMNS
    for r, c, rwl, wwl, wz, wo, rbl in cells:
        assert wz == wo == rbl == c
        assert (rwl, wwl) == (("rwl", "wwl") if int(r) == wm.WORD else ("0", "0"))
    replicas = re.findall(r"^xr(\d+)p\d+ (\S+) rrbl vdd 0 sram_replica$", text, re.M)
    assert len(replicas) == gb.WORDS * 2
    assert all((line == "rwl") == (int(r) == wm.WORD) for r, line in replicas)
    assert not re.search(r"\bm\s*=", text, re.I)
    assert "uic" not in text


def test_second_write_covers_every_kind_of_fresh_value():
    kinds = {(old, new) for old, new in zip(wm.FIRST, wm.SECOND)}
    assert kinds == {(0, 0), (1, 0), (0, 1), (1, 1)}
    assert all(old != new for old, new in zip(wm.START, wm.FIRST))


def test_every_hand_written_device_of_the_bench_has_junctions():
    for line in deck_text().splitlines():
        if re.match(r"^x\S+ .* sky130_fd_pr__[np]fet", line):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def devices(path, subckt):
    """The device lines of one subcircuit, without comments."""
    text = (ROOT / path).read_text()
    body = text[text.index(f".subckt {subckt} "):text.index(f".ends {subckt}")]
    return [line for line in body.splitlines()[1:] if line and not line.startswith("*")]


def test_replica_column_driver_is_a_device_copy_of_the_column_driver():
    assert devices("spice/control.spice", "ctl_column_driver") == devices("spice/column_io.spice", "cio_write_drive")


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


def synthetic_waves(slow=None, shift=None, still=None, stuck=None, douts=None, lost=None, fresh=FRESH):
    """The bench's two writes and its read as ideal nets, by wrdata name.

    slow = {(write, column): ns} sets the ramp of one rising storage node, shift = {(write, net):
    ns} moves the fall of wwl or of a column line, still = (write, net) keeps a line from moving
    in one write, stuck = (write, column) leaves one cell unwritten, douts replaces the levels
    read back, lost = (row, column) flips a cell of another row during the read, and fresh is the
    level that a write leaves its low node at."""
    slow = slow or {}
    shift = shift or {}
    waves = {name: Waveform(0.0) for name in ["wwl"] + [f"{line}{c}" for c in range(wm.COLUMNS) for line in ("wz", "wo")]}
    waves["vdd"] = Waveform(VDD)
    waves[cw.REPLICA] = Waveform(SETTLED)
    for c in range(wm.COLUMNS):
        waves[f"dout{c}"] = Waveform(0.0)
        for r in range(gb.WORDS):
            value = wm.START[c] if r == wm.WORD else wm.REST[c]
            waves[cell_node(r, c, "q")] = Waveform(VDD * value)
            waves[cell_node(r, c, "qb")] = Waveform(VDD * (1 - value))

    state = list(wm.START)
    for k, data in enumerate(WRITES):
        edge = gb.edge_ns(k)

        def move(net, at, level, duration=0.1):
            if still != (k, net):
                waves[net].move(edge + at + shift.get((k, net), 0.0), level, duration)

        move("wwl", WWL_UP, VDD)
        move("wwl", WWL_DOWN, 0.0)
        move(cw.REPLICA, REPLICA_UP, VDD)
        move(cw.REPLICA, REPLICA_DOWN, REPLICA_LOW)
        for c in range(wm.COLUMNS):
            line = f"{'wo' if data[c] else 'wz'}{c}"
            move(line, LINE_UP, VDD)
            move(line, LINE_DOWN, 0.0)
            falling, rising = ("qb", "q") if data[c] else ("q", "qb")
            if stuck == (k, c) or data[c] == state[c]:
                continue
            move(cell_node(wm.WORD, c, falling), FALL, 0.0)
            move(cell_node(wm.WORD, c, rising), RISE, VDD, slow.get((k, c), RISE_NS))
            # the access device's charge as its line falls
            move(cell_node(wm.WORD, c, falling), LINE_DOWN, fresh)
            state[c] = data[c]

    for c, level in enumerate(douts or [VDD * bit for bit in wm.SECOND]):
        waves[f"dout{c}"].move(gb.edge_ns(2) + 2.0, level)
    if lost:
        r, c = lost
        value = wm.REST[c]
        waves[cell_node(r, c, "q")].move(gb.edge_ns(2) + 1.0, VDD * (1 - value))
        waves[cell_node(r, c, "qb")].move(gb.edge_ns(2) + 1.0, VDD * value)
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

def test_planted_writes_read_back_their_timing():
    values = figures(synthetic_waves())
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(max(write_ns(0), write_ns(1)), abs=1e-3)
    assert values["release_ps"] == pytest.approx(min(release_ps(0), release_ps(1)), abs=0.5)
    assert values["wwl_lag_ps"] == pytest.approx(WWL_LAG_PS, abs=0.5)
    assert values["missing"] == []


def test_fresh_lows_and_the_replica_low_at_the_wordline_rise():
    values = figures(synthetic_waves())
    assert values["fresh_low_mv"] == pytest.approx([FRESH * 1e3] * wm.COLUMNS, abs=0.5)
    assert values["replica_low_mv"] == pytest.approx([SETTLED * 1e3, REPLICA_LOW * 1e3], abs=0.5)
    assert values["replica_lead_mv"] == pytest.approx((REPLICA_LOW - FRESH) * 1e3, abs=0.5)


def test_deeper_fresh_low_widens_the_replica_lead():
    values = figures(synthetic_waves(fresh=-0.4))
    assert values["replica_lead_mv"] == pytest.approx((REPLICA_LOW + 0.4) * 1e3, abs=0.5)
    # the second write's rise starts lower, so it takes longer
    assert values["write_ns"] == pytest.approx(RISE + rise_to(0.9 * VDD, -0.4) - T_WWL, abs=1e-3)


# write time

def test_rise_twice_as_long_takes_twice_the_time_from_the_wordline():
    # a rise that starts at the wordline's half-supply point, so that its time is the ramp's own
    shift = RISE - T_WWL
    base = figures(synthetic_waves(slow={(1, 2): 1.0}))
    double = figures(synthetic_waves(slow={(1, 2): 2.0}))
    assert base["write_ns"] - shift == pytest.approx(rise_to(0.9 * VDD, FRESH, 1.0), abs=1e-3)
    assert double["write_ns"] - shift == pytest.approx(2 * (base["write_ns"] - shift), abs=2e-3)


@pytest.mark.parametrize("slow", [(0, 1), (1, 1), (0, 2), (1, 2)])
def test_slowest_rise_sets_the_write_time_in_either_write(slow):
    values = figures(synthetic_waves(slow={slow: 1.2}))
    assert values["write_ns"] == pytest.approx(write_ns(slow[0], 1.2), abs=1e-3)
    assert values["write_errors"] == 0


@pytest.mark.parametrize("order", [((0, 1), (1, 2)), ((1, 2), (0, 1))])
def test_worst_of_two_slow_writes_is_kept_in_either_order(order):
    (first, second) = order
    values = figures(synthetic_waves(slow={first: 0.8, second: 1.2}))
    assert values["write_ns"] == pytest.approx(write_ns(second[0], 1.2), abs=1e-3)


@pytest.mark.parametrize("k", [0, 1])
def test_wordline_that_never_rises_leaves_the_figures_failed(tmp_path, k):
    waves = synthetic_waves(still=(k, "wwl"))
    values = figures(waves)
    assert values["write_ns"] >= 1000
    assert values["release_ps"] <= -9e4
    assert values["missing"]
    run = run_check(write_waves(tmp_path / "waves.txt", waves))
    assert run.returncode != 0
    assert dict(printed(run))["write_ns"] >= 1000


def test_node_that_ends_outside_its_band_leaves_the_write_time_failed():
    # a rise of 20 ns has not reached 90% of vdd when the next write's window opens
    values = figures(synthetic_waves(slow={(0, 3): 20.0}))
    assert values["write_ns"] >= 1000


# release and the wordline fall

@pytest.mark.parametrize("k", [0, 1])
def test_early_line_fall_narrows_the_release_in_either_write(k):
    values = figures(synthetic_waves(shift={(k, "wz1" if WRITES[k][1] == 0 else "wo1"): -0.3}))
    assert values["release_ps"] == pytest.approx(release_ps(k) - 300, abs=0.5)


def test_line_falling_before_the_crossing_gives_a_negative_release():
    values = figures(synthetic_waves(slow={(1, 2): 3.0}))
    assert values["release_ps"] == pytest.approx(release_ps(1, 3.0), abs=0.5)
    assert values["release_ps"] < 0
    assert values["missing"] == []


@pytest.mark.parametrize("k", [0, 1])
def test_wordline_falling_before_a_line_gives_a_negative_lag_in_either_write(k):
    line = f"{'wo' if WRITES[k][0] else 'wz'}0"
    values = figures(synthetic_waves(shift={(k, line): 1.2}))
    assert values["wwl_lag_ps"] == pytest.approx(WWL_LAG_PS - 1200, abs=0.5)
    assert values["wwl_lag_ps"] < 0


@pytest.mark.parametrize("net", ["wo1", "wz2"])
def test_line_that_never_moves_leaves_the_margins_failed(net):
    values = figures(synthetic_waves(still=(0, net)))
    assert values["release_ps"] <= -9e4
    assert values["wwl_lag_ps"] <= -9e4
    assert values["missing"]


# errors

@pytest.mark.parametrize("stuck", [(0, 0), (1, 2)])
def test_cell_left_unwritten_is_an_error(stuck):
    values = figures(synthetic_waves(stuck=stuck))
    assert values["write_errors"] == 1
    assert values["write_ns"] >= 1000


def test_other_row_lost_is_an_error():
    assert figures(synthetic_waves(lost=(3, 1)))["write_errors"] == 1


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
    assert values["write_errors"] >= 1


# files

def test_clean_run_through_the_file(tmp_path):
    run = run_check(write_waves(tmp_path / "waves.txt", synthetic_waves(slow={(0, 1): 0.8})))
    assert run.returncode == 0, run.stderr
    found = printed(run)
    assert [name for name, _ in found] == FIGURES
    values = dict(found)
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(max(write_ns(0, 0.8), write_ns(1)), abs=1e-3)


def test_missing_file_fails(tmp_path):
    run = run_check(tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "write_errors" not in run.stdout


@pytest.mark.parametrize("drop", ["wwl", "wz2", "wo1", cell_node(wm.WORD, 1, "qb"), cell_node(0, 2, "q"), "dout1",
                                  "vdd", cw.REPLICA])
def test_missing_column_fails(tmp_path, drop):
    run = run_check(write_waves(tmp_path / "waves.txt", synthetic_waves(), drop=drop))
    assert run.returncode != 0
    assert drop in run.stderr
    assert "write_errors" not in run.stdout


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    waves_file = write_waves(tmp_path / "waves.txt", synthetic_waves())
    lines = garble(waves_file.read_text().splitlines(), damage, "v(wz2)", "v(wo2)")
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
    waves = synthetic_waves(slow={(1, 2): 0.8})
    inner = {name: wave for name, wave in waves.items() if "." in name}
    out = ["synthetic write_mismatch nets", f".param vdd={VDD}"]
    instances = {}
    for name, wave in inner.items():
        path, pin = name.rsplit(".", 1)
        instances.setdefault(path, []).append((pin, wave))
    for n, (path, pins) in enumerate(instances.items()):
        parts = path.split(".")
        body = [f"v{pin} {pin} ground {wave.pwl()}" for pin, wave in pins]
        # a chain of subcircuits, one for each level of the name
        for depth in range(len(parts) - 1, -1, -1):
            name = f"fake{n}_{depth}"
            out += [f".subckt {name} ground"] + body + [".ends"]
            body = [f"{parts[depth]} ground {name}"]
        out += [line.replace(" ground ", " 0 ", 1) for line in body]
    out += [f"v{name} {name} 0 {wave.pwl()}" for name, wave in waves.items() if name not in inner]
    deck = (ROOT / "benches" / "write_mismatch.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    # the synthetic nets need no operating point of their own
    control = [line for line in control if not line.startswith(("option", "optran"))]
    out += control + [".endc", ".end"]
    run = simulate("\n".join(out) + "\n", tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]
    check = run_check(tmp_path / wm.WAVES)
    assert check.returncode == 0, check.stderr
    values = dict(printed(check))
    assert values["write_errors"] == 0
    assert values["write_ns"] == pytest.approx(write_ns(1, 0.8), abs=3e-3)
    assert values["wwl_lag_ps"] == pytest.approx(WWL_LAG_PS, abs=3)
    assert values["release_ps"] == pytest.approx(min(release_ps(0), release_ps(1, 0.8)), abs=3)
