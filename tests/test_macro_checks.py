"""Known-answer runs of the macro bench's check, scripts/check_pattern.py, on waveforms with
planted timing and faults."""

import math
import subprocess
import sys
from array import array
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import check_pattern as cp  # noqa: E402
import gen_benches as gb  # noqa: E402
import macro_pattern as mp  # noqa: E402
from synthetic import DAMAGES, garble, printed, simulate  # noqa: E402

VDD = 1.8
EDGE_NS = 0.1
STEP_NS = 0.01
WL_DELAY_NS = 1.0
CASES = ROOT / "tests" / "cases" / "check_pattern"
SHORT = CASES / "short.vec"

# read timeline of the first read, from its clock edge: wl and the replica bitline at half
# supply, sen falling, and the read bitline of a stored 0 falling from vdd to 0 over 1.8 ns
TIMELINE_WL_NS = 1.0
TIMELINE_REPLICA_NS = 1.5
TIMELINE_SENSE_NS = 1.8
RBL_FALL_NS = 1.8


class Waveform:
    """Piecewise-linear node that starts at a level and moves by straight ramps."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start_ns, duration_ns, level):
        last_t, last_v = self.points[-1]
        start_ns = max(start_ns, last_t + 1e-3)
        self.points.append((start_ns, last_v))
        self.points.append((start_ns + duration_ns, level))

    def sampled(self, count):
        """Values at the time points k * STEP_NS, k from 0 to count - 1."""
        out = array("d")
        points = self.points + [(count * STEP_NS, self.points[-1][1])]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            first, last = len(out), min(count, math.ceil(t1 / STEP_NS - 1e-9))
            if last <= first:
                continue
            if v0 == v1:
                out.extend(array("d", [v0]) * (last - first))
            else:
                out.extend(v0 + (v1 - v0) * (k * STEP_NS - t0) / (t1 - t0) for k in range(first, last))
        return out

    def pwl(self):
        return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in self.points) + ")"


def synthetic_waves(seq, access_ns=2.0, write_ns=1.2, wrong_read=None, glitch=None,
                    dead_wordline=None, stuck_cell=None, late_read=None, late_by_ns=8.5,
                    slow_cycle=None, slow_by_ns=0.0, slow_node=None, dead_read=None):
    """Nodes that behave as the macro should, with one fault planted if asked, by wrdata name."""
    start = {w: gb.start_pattern(w) for w in range(mp.WORDS)}
    waves = {"vdd": Waveform(VDD), "clk": Waveform(0.0)}
    dout = [Waveform(0.0) for _ in range(mp.BITS)]
    stored = dict(start)
    for w in mp.written_words(seq):
        waves[f"xdut.wwl{w}"] = Waveform(0.0)
        for b in range(mp.BITS):
            value = (start[w] >> b) & 1
            waves[mp.array_node("xdut", w, b, "q")] = Waveform(VDD * value)
            waves[mp.array_node("xdut", w, b, "qb")] = Waveform(VDD * (1 - value))

    k_line, word_line, bit_line = mp.timeline_read(seq)
    edge = mp.edge_ns(k_line)
    waves[f"xdut.rwl{word_line}"] = Waveform(0.0)
    waves[f"xdut.rwl{word_line}"].move(edge + TIMELINE_WL_NS - EDGE_NS / 2, EDGE_NS, VDD)
    waves[f"xdut.rwl{word_line}"].move(edge + 3.0, EDGE_NS, 0.0)
    waves["xdut.rrbl"] = Waveform(VDD)
    waves["xdut.rrbl"].move(edge + TIMELINE_REPLICA_NS - EDGE_NS / 2, EDGE_NS, 0.0)
    waves["xdut.rrbl"].move(edge + 4.0, EDGE_NS, VDD)
    waves["xdut.sen"] = Waveform(VDD)
    waves["xdut.sen"].move(edge + TIMELINE_SENSE_NS - EDGE_NS / 2, EDGE_NS, 0.0)
    waves["xdut.sen"].move(edge + 4.0, EDGE_NS, VDD)
    waves[f"xdut.rbl{bit_line}"] = Waveform(VDD)
    waves[f"xdut.rbl{bit_line}"].move(edge + TIMELINE_WL_NS, RBL_FALL_NS, 0.0)
    waves[f"xdut.rbl{bit_line}"].move(edge + 4.0, EDGE_NS, VDD)

    for k, (kind, word, data) in enumerate(seq):
        edge = mp.edge_ns(k)
        waves["clk"].move(edge - EDGE_NS / 2, EDGE_NS, VDD)
        waves["clk"].move(edge + mp.PERIOD_NS / 2 - EDGE_NS / 2, EDGE_NS, 0.0)
        if kind == "read" and dead_read != k:
            shown = data
            if wrong_read == k:
                shown ^= 1 << 5
            delay = access_ns + (late_by_ns if late_read == k else 0.0)
            delay += slow_by_ns if slow_cycle == k else 0.0
            for b in range(mp.BITS):
                dout[b].move(edge + delay - EDGE_NS / 2, EDGE_NS, VDD * ((shown >> b) & 1))
        elif kind == "write":
            line = waves[f"xdut.wwl{word}"]
            if dead_wordline != k:
                line.move(edge + WL_DELAY_NS - EDGE_NS / 2, EDGE_NS, VDD)
                line.move(edge + WL_DELAY_NS + 2.0, EDGE_NS, 0.0)
            rise = edge + WL_DELAY_NS
            # the ramp crosses the 10% band edge exactly write_ns after wl
            ramp = write_ns / 0.9
            for b in range(mp.BITS):
                old = (stored[word] >> b) & 1
                new = (data >> b) & 1
                if stuck_cell == (k, b) or old == new:
                    continue
                for node, level in (("q", new), ("qb", 1 - new)):
                    late = slow_by_ns if slow_cycle == k and slow_node in (None, (b, node)) else 0.0
                    waves[mp.array_node("xdut", word, b, node)].move(rise, ramp + late / 0.9, VDD * level)
            stored[word] = data
        if glitch == k:
            dout[3].move(edge + 2.0, EDGE_NS, VDD - dout[3].points[-1][1])
            dout[3].move(edge + 2.5, EDGE_NS, VDD - dout[3].points[-1][1])
    for b, wave in enumerate(dout):
        waves[f"dout{b}"] = wave
    return waves


def sampled(seq, waves):
    count = round(mp.edge_ns(len(seq)) / STEP_NS) + 1
    columns = {"time": array("d", (k * STEP_NS * 1e-9 for k in range(count)))}
    columns.update((name, wave.sampled(count)) for name, wave in waves.items())
    return columns


def figures(seq, waves):
    columns = sampled(seq, waves)
    return cp.pattern_figures(seq, columns, VDD) | cp.timeline_figures(seq, columns, VDD)


def write_waves(path, seq, waves, drop=None):
    columns = sampled(seq, waves)
    names = [name for name in columns if name != drop]
    rows = zip(*(columns[name] for name in names))
    text = [" ".join(["time"] + [f"v({name})" for name in names[1:]])]
    text += [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def run_check(pattern, waves_file):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "check_pattern.py"), str(pattern), str(waves_file)],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


SEQ = gb.cycles()


def index_of(kind, nth=0):
    return [k for k, (kk, _, _) in enumerate(SEQ) if kk == kind][nth]


def timeable(seq):
    shown, count = None, 0
    for kind, _, data in seq:
        if kind == "read":
            count += shown is not None and shown != data
            shown = data
    return count


# clean run and scale

def test_clean_run_gives_planted_times():
    result = figures(SEQ, synthetic_waves(SEQ, access_ns=2.0, write_ns=1.2))
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(2.0, abs=0.03)
    assert result["write_ns"] == pytest.approx(1.2, abs=0.03)
    assert result["reads_timed"] >= timeable(SEQ) > 20
    assert result["writes_timed"] == sum(kind == "write" for kind, _, _ in SEQ)


def test_times_scale_with_the_planted_delay():
    slow = figures(SEQ, synthetic_waves(SEQ, access_ns=4.0, write_ns=2.4))
    assert slow["bit_errors"] == 0
    assert slow["access_ns"] == pytest.approx(4.0, abs=0.03)
    assert slow["write_ns"] == pytest.approx(2.4, abs=0.03)


def test_read_timeline_gives_planted_times():
    result = figures(SEQ, synthetic_waves(SEQ))
    assert result["wl_ns"] == pytest.approx(TIMELINE_WL_NS, abs=2e-3)
    assert result["replica_ns"] == pytest.approx(TIMELINE_REPLICA_NS, abs=2e-3)
    assert result["sense_ns"] == pytest.approx(TIMELINE_SENSE_NS, abs=2e-3)
    # rbl falls from vdd at the wl time, so it stands at vdd * (1 - (sense - wl) / fall) at sense time
    expected = VDD * (1 - (TIMELINE_SENSE_NS - TIMELINE_WL_NS) / RBL_FALL_NS)
    assert result["rbl0_sense_v"] == pytest.approx(expected, abs=5e-3)


# faults

def test_wrong_bit_read_is_an_error():
    result = figures(SEQ, synthetic_waves(SEQ, wrong_read=index_of("read", 3)))
    assert result["bit_errors"] >= 1


def test_dout_change_in_a_write_cycle_is_an_error():
    result = figures(SEQ, synthetic_waves(SEQ, glitch=index_of("write", 4)))
    assert result["bit_errors"] >= 1


def test_dout_change_in_an_idle_cycle_is_an_error():
    result = figures(SEQ, synthetic_waves(SEQ, glitch=index_of("idle", 1)))
    assert result["bit_errors"] >= 1


def test_read_that_settles_late_in_its_cycle_sets_the_access_time():
    result = figures(SEQ, synthetic_waves(SEQ, late_read=index_of("read", 6), late_by_ns=6.0))
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(8.0, abs=0.03)


def test_read_that_settles_only_in_the_next_cycle_is_an_error():
    result = figures(SEQ, synthetic_waves(SEQ, late_read=index_of("read", 6), late_by_ns=8.5))
    assert result["bit_errors"] >= 1


def test_wordline_that_never_rises_leaves_the_write_untimed():
    result = figures(SEQ, synthetic_waves(SEQ, dead_wordline=index_of("write", 2)))
    assert result["write_ns"] >= 1000
    assert result["writes_timed"] == sum(kind == "write" for kind, _, _ in SEQ) - 1


@pytest.mark.parametrize("bit", [0, 15])
def test_cell_that_never_flips_sets_the_write_time(bit):
    result = figures(SEQ, synthetic_waves(SEQ, stuck_cell=(index_of("write", 5), bit)))
    assert result["write_ns"] > 5.0


@pytest.mark.parametrize("nth", [1, -2])
def test_slowest_read_sets_the_access_time_in_either_order(nth):
    result = figures(SEQ, synthetic_waves(SEQ, slow_cycle=index_of("read", nth), slow_by_ns=1.5))
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(3.5, abs=0.03)


@pytest.mark.parametrize("nth", [1, -2])
def test_slowest_write_sets_the_write_time_in_either_order(nth):
    result = figures(SEQ, synthetic_waves(SEQ, slow_cycle=index_of("write", nth), slow_by_ns=0.6))
    assert result["bit_errors"] == 0
    assert result["write_ns"] == pytest.approx(1.8, abs=0.03)


@pytest.mark.parametrize("node", ["q", "qb"])
@pytest.mark.parametrize("bit", [0, 15])
def test_one_slow_storage_node_sets_the_write_time(bit, node):
    k = index_of("write", 3)
    result = figures(SEQ, synthetic_waves(SEQ, slow_cycle=k, slow_by_ns=0.6, slow_node=(bit, node)))
    assert result["write_ns"] == pytest.approx(1.8, abs=0.03)


def test_output_stuck_at_mid_rail_is_an_error():
    waves = synthetic_waves(SEQ)
    waves["dout4"] = Waveform(VDD / 2)
    result = figures(SEQ, waves)
    assert result["bit_errors"] > 0


def test_read_that_never_moves_dout_is_an_error_and_as_slow_as_its_cycle():
    result = figures(SEQ, synthetic_waves(SEQ, dead_read=index_of("read", 4)))
    assert result["bit_errors"] > 0
    assert result["access_ns"] > 8.9


def test_bench_that_timed_nothing_does_not_pass():
    waves = synthetic_waves(SEQ)
    for name, wave in waves.items():
        if name.startswith(("clk", "dout", "xdut.wwl", "xdut.rwl", "xdut.xarr")):
            wave.points = wave.points[:1]
    result = figures(SEQ, waves)
    assert result["reads_timed"] == 0 and result["writes_timed"] == 0
    assert result["access_ns"] >= 1000 and result["write_ns"] >= 1000
    assert result["bit_errors"] > 0


def test_clock_that_never_rises_leaves_the_reads_untimed():
    waves = synthetic_waves(SEQ)
    waves["clk"] = Waveform(0.0)
    result = figures(SEQ, waves)
    assert result["access_ns"] >= 1000
    assert math.isnan(result["wl_ns"])


# files

def test_short_pattern_through_the_file_gives_planted_times(tmp_path):
    seq = mp.read_cycles(SHORT)
    waves_file = write_waves(tmp_path / "waves.txt", seq, synthetic_waves(seq, access_ns=2.5, write_ns=1.1))
    run = run_check(SHORT, waves_file)
    assert run.returncode == 0, run.stderr
    found = dict(printed(run))
    assert found["bit_errors"] == 0
    assert found["access_ns"] == pytest.approx(2.5, abs=0.03)
    assert found["write_ns"] == pytest.approx(1.1, abs=0.03)
    assert found["wl_ns"] == pytest.approx(TIMELINE_WL_NS, abs=2e-3)
    assert set(found) == {"bit_errors", "access_ns", "write_ns", "reads_timed", "writes_timed",
                          "wl_ns", "replica_ns", "sense_ns", "rbl0_sense_v"}


def test_missing_file_fails(tmp_path):
    run = run_check(SHORT, tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "bit_errors" not in run.stdout


def test_missing_pattern_fails(tmp_path):
    seq = mp.read_cycles(SHORT)
    waves_file = write_waves(tmp_path / "waves.txt", seq, synthetic_waves(seq))
    assert run_check(tmp_path / "absent.vec", waves_file).returncode != 0


@pytest.mark.parametrize("drop", ["dout9", "clk", "vdd", "xdut.wwl3", mp.array_node("xdut", 3, 7, "qb"), "xdut.sen"])
def test_missing_column_fails(tmp_path, drop):
    seq = mp.read_cycles(SHORT)
    waves_file = write_waves(tmp_path / "waves.txt", seq, synthetic_waves(seq), drop=drop)
    run = run_check(SHORT, waves_file)
    assert run.returncode != 0
    assert drop in run.stderr


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    seq = mp.read_cycles(SHORT)
    waves_file = write_waves(tmp_path / "waves.txt", seq, synthetic_waves(seq))
    lines = garble(waves_file.read_text().splitlines(), damage, "v(dout2)", "v(dout1)")
    waves_file.write_text("\n".join(lines) + "\n")
    run = run_check(SHORT, waves_file)
    assert run.returncode != 0
    assert "bit_errors" not in run.stdout


@pytest.mark.parametrize("line", ["fetch 3 0000", "read 16 0000", "read 3 10000", "read 3 12g4",
                                  "read 3", "read 3 0000 00"])
def test_garbled_pattern_fails(tmp_path, line):
    pattern = tmp_path / "pattern.vec"
    pattern.write_text(SHORT.read_text() + line + "\n")
    with pytest.raises(mp.PatternError):
        mp.read_cycles(pattern)


def test_start_state_must_name_every_word_once(tmp_path):
    start = tmp_path / "start.vec"
    lines = mp.START.read_text().splitlines()
    start.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(mp.PatternError):
        mp.read_start(start)
    start.write_text("\n".join(lines + lines[-1:]) + "\n")
    with pytest.raises(mp.PatternError):
        mp.read_start(start)


# ngspice's own output and measures

def test_ngspice_wrdata_of_the_bench_save_lines_gives_planted_times(tmp_path):
    """The save and wrdata lines of the macro deck, on sources that stand for the macro's nets."""
    seq = mp.read_cycles(SHORT)
    waves = synthetic_waves(seq, access_ns=2.5, write_ns=1.1)
    inner = {name: wave for name, wave in waves.items() if name.startswith("xdut.xarr.")}
    macro = {name: wave for name, wave in waves.items() if name.startswith("xdut.") and name not in inner}
    top = {name: wave for name, wave in waves.items() if not name.startswith("xdut.")}
    out = ["synthetic macro nets", ".subckt fake_array"]
    out += [f"v{n} {name.rsplit('.', 1)[1]} 0 {wave.pwl()}" for n, (name, wave) in enumerate(inner.items())]
    out += [".ends", ".subckt fake_macro", "xarr fake_array"]
    out += [f"v{n} {name.rsplit('.', 1)[1]} 0 {wave.pwl()}" for n, (name, wave) in enumerate(macro.items())]
    out += [".ends", "xdut fake_macro"]
    out += [f"v{name} {name} 0 {wave.pwl()}" for name, wave in top.items()]
    deck = (ROOT / "benches" / "macro.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    keep = [line for line in control if not line.startswith(("option", "optran", "save", "foreach", " ", "end", "tran"))]
    out += keep[:1] + gb.wave_saves(seq) + [f"tran 10p {mp.edge_ns(len(seq)):.1f}n"] + keep[1:]
    out += [".endc", ".end"]
    run = simulate("\n".join(out) + "\n", tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]
    check = run_check(SHORT, tmp_path / gb.WAVES)
    assert check.returncode == 0, check.stderr
    found = dict(printed(check))
    assert found["bit_errors"] == 0
    assert found["access_ns"] == pytest.approx(2.5, abs=0.03)
    assert found["write_ns"] == pytest.approx(1.1, abs=0.03)
    assert found["sense_ns"] == pytest.approx(TIMELINE_SENSE_NS, abs=2e-3)


def test_crossings_and_values_match_ngspice_measures(tmp_path):
    """when and at on a curved waveform, against ngspice's meas on the same time points."""
    windows = [(1.0, 30.0), (4.2, 30.0), (5.0, 9.0), (12.31, 19.0), (20.0, 22.0)]
    out = ["crossings", "v1 a 0 sin(0.9 1 100meg 0 0 0)", "r1 a b 1k", "c1 b 0 0.5p", ".control",
           "tran 20p 30n", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "wrdata waves.txt v(b)"]
    names = []
    for n, (start, stop) in enumerate(windows):
        for edge in ("rise", "fall"):
            names.append((f"t_{edge}{n}", edge == "rise", start, stop))
            out.append(f"meas tran t_{edge}{n} when v(b)=0.7 {edge}=1 from={start}n to={stop}n")
    out.append("meas tran b_at find v(b) at=t_rise0")
    out += [".endc", ".end"]
    run = simulate("\n".join(out) + "\n", tmp_path)
    measured = dict(printed(run))
    waves = cp.read_waves(tmp_path / "waves.txt")
    for name, rising, start, stop in names:
        found = cp.when(waves["time"], waves["b"], 0.7, rising, start * 1e-9, stop * 1e-9)
        if name in measured:
            assert found == pytest.approx(measured[name], rel=1e-6), name
        else:
            assert math.isnan(found), name
    instant = cp.when(waves["time"], waves["b"], 0.7, True, 1e-9, 30e-9)
    # ngspice finds the value at its measure as printed, to 7 digits
    assert cp.at(waves["time"], waves["b"], float(f"{instant:.6e}")) == pytest.approx(measured["b_at"], rel=2e-7)


# the pattern itself

def planned_access_list():
    """The plan of the pattern, from which benches/macro/pattern.vec was typed."""
    stored = {w: ((w * 0x9E37) ^ 0xA5C3) & mp.MASK for w in range(mp.WORDS)}
    seq = [("idle", 0, 0)]
    seq += [("read", w, stored[w]) for w in (12, 7)]
    for w in range(mp.WORDS):
        stored[w] ^= mp.MASK
        seq += [("write", w, stored[w]), ("read", w, stored[w])]
    stored[3] ^= 0x0F0F
    seq += [("write", 3, stored[3]), ("read", 3, stored[3])]
    stored[9] = 0
    seq += [("write", 9, 0), ("read", 9, 0), ("idle", 0, 0)]
    seq += [("read", w, stored[w]) for w in (0, 5, 10, 15)]
    return seq


def test_pattern_file_holds_the_planned_access_list():
    assert SEQ == planned_access_list()
    assert mp.read_start() == {w: ((w * 0x9E37) ^ 0xA5C3) & mp.MASK for w in range(mp.WORDS)}


def test_pattern_covers_the_plan():
    kinds = [kind for kind, _, _ in SEQ]
    assert 30 <= len(SEQ) <= 45
    written = {}
    flipped = {}
    kept = {0: False, 1: False}
    stored = {w: gb.start_pattern(w) for w in range(gb.WORDS)}
    for k, (kind, word, data) in enumerate(SEQ):
        if kind == "write":
            flipped[word] = flipped.get(word, 0) | (stored[word] ^ data)
            same = ~(stored[word] ^ data) & gb.MASK
            kept[0] |= bool(same & ~data & gb.MASK)
            kept[1] |= bool(same & data)
            stored[word] = data
            written[word] = k
            assert SEQ[k + 1] == ("read", word, data), "every write is read back at once"
        if kind == "read":
            assert data == stored[word], "every read expects what the word holds"
    assert all(flipped.get(w) == gb.MASK for w in range(gb.WORDS)), "every bit flips"
    assert kept[0] and kept[1], "a 0 over a 0 and a 1 over a 1"
    assert kinds.count("read") > kinds.count("write")
    assert [kind for kind, _, _ in SEQ[:3]] == ["idle", "read", "read"], "settled-state reads before any write"
