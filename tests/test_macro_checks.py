"""Known-answer runs of the macro bench's checks on waveforms with planted timing and faults."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches as gb  # noqa: E402
from synthetic import printed, simulate  # noqa: E402

VDD = 1.8
EDGE_NS = 0.1
WL_DELAY_NS = 1.0


class FlatNodes:
    def wl(self, word):
        return f"wl{word}"

    def q(self, word, bit):
        return f"q{word}_{bit}"

    def qb(self, word, bit):
        return f"qb{word}_{bit}"


class Waveform:
    """Piecewise-linear node that starts at a level and moves by straight ramps."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start_ns, duration_ns, level):
        last_t, last_v = self.points[-1]
        start_ns = max(start_ns, last_t + 1e-3)
        self.points.append((start_ns, last_v))
        self.points.append((start_ns + duration_ns, level))

    def pwl(self):
        return "pwl(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in self.points) + ")"


def synthetic_deck(seq, access_ns=2.0, write_ns=1.2, wrong_read=None, glitch=None,
                   dead_wordline=None, stuck_cell=None, late_read=None, late_by_ns=8.5,
                   slow_cycle=None, slow_by_ns=0.0, drop_node=None):
    """A deck of sources that behave as the macro should, with one fault planted if asked."""
    nodes = FlatNodes()
    dout = [Waveform(0.0) for _ in range(gb.BITS)]
    wordlines = {}
    cells = {}
    stored = {w: gb.start_pattern(w) for w in range(gb.WORDS)}
    for k, (kind, word, data) in enumerate(seq):
        edge = gb.edge_ns(k)
        if kind == "read":
            shown = data
            if wrong_read == k:
                shown ^= 1 << 5
            delay = access_ns + (late_by_ns if late_read == k else 0.0)
            delay += slow_by_ns if slow_cycle == k else 0.0
            for b in range(gb.BITS):
                dout[b].move(edge + delay - EDGE_NS / 2, EDGE_NS, VDD * ((shown >> b) & 1))
        elif kind == "write":
            line = wordlines.setdefault(word, Waveform(0.0))
            if dead_wordline != k:
                line.move(edge + WL_DELAY_NS - EDGE_NS / 2, EDGE_NS, VDD)
                line.move(edge + WL_DELAY_NS + 2.0, EDGE_NS, 0.0)
            rise = edge + WL_DELAY_NS
            # the ramp crosses the 10% band edge exactly write_ns after wl
            ramp = (write_ns + (slow_by_ns if slow_cycle == k else 0.0)) / 0.9
            for b in range(gb.BITS):
                old = (stored[word] >> b) & 1
                new = (data >> b) & 1
                q = cells.setdefault(nodes.q(word, b), Waveform(VDD * old))
                qb = cells.setdefault(nodes.qb(word, b), Waveform(VDD * (1 - old)))
                if stuck_cell == (k, b):
                    continue
                if old != new:
                    q.move(rise, ramp, VDD * new)
                    qb.move(rise, ramp, VDD * (1 - new))
            stored[word] = data
        if glitch == k:
            dout[3].move(edge + 2.0, EDGE_NS, VDD - dout[3].points[-1][1])
            dout[3].move(edge + 2.5, EDGE_NS, VDD - dout[3].points[-1][1])

    out = ["synthetic macro waveforms", f".param vdd={VDD}", ".csparam vdd_v={vdd}"]
    out.append(f"vclk clk 0 pulse(0 {VDD} {gb.FIRST_EDGE_NS - EDGE_NS / 2}n {EDGE_NS}n {EDGE_NS}n "
               f"{gb.PERIOD_NS / 2 - EDGE_NS}n {gb.PERIOD_NS}n)")
    for b, wave in enumerate(dout):
        if drop_node != f"dout{b}":
            out.append(f"vdout{b} dout{b} 0 {wave.pwl()}")
    for word, wave in wordlines.items():
        out.append(f"vwl{word} wl{word} 0 {wave.pwl()}")
    for name, wave in cells.items():
        out.append(f"v{name} {name} 0 {wave.pwl()}")
    out.append(".control")
    out.append(f"tran 10p {gb.edge_ns(len(seq)):.1f}n")
    out.extend(gb.macro_checks(seq, FlatNodes()))
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def figures(deck_text, tmp_path):
    run = simulate(deck_text, tmp_path)
    found = dict(printed(run))
    for name in ("bit_errors", "access_ns", "write_ns"):
        assert name in found, f"{name} not printed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    return found


SEQ = gb.cycles()


def index_of(kind, nth=0):
    return [k for k, (kk, _, _) in enumerate(SEQ) if kk == kind][nth]


def test_clean_run_gives_planted_times(tmp_path):
    result = figures(synthetic_deck(SEQ, access_ns=2.0, write_ns=1.2), tmp_path)
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(2.0, abs=0.03)
    assert result["write_ns"] == pytest.approx(1.2, abs=0.03)


def test_times_scale_with_the_planted_delay(tmp_path):
    slow = figures(synthetic_deck(SEQ, access_ns=4.0, write_ns=2.4), tmp_path)
    assert slow["bit_errors"] == 0
    assert slow["access_ns"] == pytest.approx(4.0, abs=0.03)
    assert slow["write_ns"] == pytest.approx(2.4, abs=0.03)


def test_wrong_bit_read_is_an_error(tmp_path):
    result = figures(synthetic_deck(SEQ, wrong_read=index_of("read", 3)), tmp_path)
    assert result["bit_errors"] >= 1


def test_dout_change_in_a_write_cycle_is_an_error(tmp_path):
    result = figures(synthetic_deck(SEQ, glitch=index_of("write", 4)), tmp_path)
    assert result["bit_errors"] >= 1


def test_dout_change_in_an_idle_cycle_is_an_error(tmp_path):
    result = figures(synthetic_deck(SEQ, glitch=index_of("idle", 1)), tmp_path)
    assert result["bit_errors"] >= 1


def test_read_that_settles_late_in_its_cycle_sets_the_access_time(tmp_path):
    result = figures(synthetic_deck(SEQ, late_read=index_of("read", 6), late_by_ns=6.0), tmp_path)
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(8.0, abs=0.03)


def test_read_that_settles_only_in_the_next_cycle_is_an_error(tmp_path):
    result = figures(synthetic_deck(SEQ, late_read=index_of("read", 6), late_by_ns=8.5), tmp_path)
    assert result["bit_errors"] >= 1


def test_wordline_that_never_rises_leaves_the_write_untimed(tmp_path):
    result = figures(synthetic_deck(SEQ, dead_wordline=index_of("write", 2)), tmp_path)
    assert result["write_ns"] >= 1000


def test_cell_that_never_flips_sets_the_write_time(tmp_path):
    result = figures(synthetic_deck(SEQ, stuck_cell=(index_of("write", 5), 7)), tmp_path)
    assert result["write_ns"] > 5.0


@pytest.mark.parametrize("nth", [1, -2])
def test_slowest_read_sets_the_access_time_in_either_order(tmp_path, nth):
    result = figures(synthetic_deck(SEQ, slow_cycle=index_of("read", nth), slow_by_ns=1.5), tmp_path)
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(3.5, abs=0.03)


@pytest.mark.parametrize("nth", [1, -2])
def test_slowest_write_sets_the_write_time_in_either_order(tmp_path, nth):
    result = figures(synthetic_deck(SEQ, slow_cycle=index_of("write", nth), slow_by_ns=0.6), tmp_path)
    assert result["bit_errors"] == 0
    assert result["write_ns"] == pytest.approx(1.8, abs=0.03)


def test_missing_output_is_not_a_pass(tmp_path):
    run = simulate(synthetic_deck(SEQ, drop_node="dout9"), tmp_path)
    assert dict(printed(run)).get("bit_errors", 1) > 0


def test_output_stuck_at_mid_rail_is_an_error(tmp_path):
    deck = synthetic_deck(SEQ).replace("vdout4 dout4 0 pwl(", f"vdout4 dout4 0 {VDD / 2} ; pwl(")
    result = figures(deck, tmp_path)
    assert result["bit_errors"] > 0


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
    assert all(flipped.get(w) == gb.MASK for w in range(gb.WORDS)), "every bit flips"
    assert kept[0] and kept[1], "a 0 over a 0 and a 1 over a 1"
    assert kinds.count("read") > kinds.count("write")
