"""The committed half_select bench, and known-answer runs of its checks on waveforms with
planted dips, reads and trips."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_half_select as hs  # noqa: E402
from synthetic import printed, simulate  # noqa: E402

VDD = 1.8
HALF = VDD / 2
ONES = [r for r in sorted(hs.VICTIMS) if hs.VICTIMS[r]]
ZEROS = [r for r in sorted(hs.VICTIMS) if not hs.VICTIMS[r]]
TRIP = 0.70
INVERTER_DELAY_NS = 0.15
FIGURES = ["errors", "margin_mv", "one_q_min_v", "one_qb_max_v", "one_split_min_v", "zero_q_max_v"]


def read_cycles():
    return {r: k for k, (kind, r, _) in enumerate(hs.sequence()) if kind == "read"}


def sense_fall_ns(r):
    return hs.edge_ns(read_cycles()[r]) + hs.READ_START_NS + hs.SENSE_FALL_NS


class Plant:
    """One column's waveforms: every victim holds its value with small lows, reads give rbl
    levels at both ends of the capture window, and the written row ends each train right."""

    def __init__(self):
        self.lows = {r: 0.30 for r in hs.VICTIMS}
        self.dips = {}
        self.early = {r: (0.20 if not bit else 1.60) for r, bit in hs.VICTIMS.items()}
        self.late = dict(self.early)
        self.douts = {r: bit for r, bit in hs.VICTIMS.items()}
        self.flipped = set()
        self.written_wrong = False
        self.trip = TRIP
        self.drop = None

    def deck(self, c=0):
        stop = hs.stop_ns()
        ramp0 = hs.ramp_start_ns()
        out = ["synthetic half_select waveforms", f".param vdd={VDD}", ".csparam vdd_v={vdd}"]
        for r, bit in hs.VICTIMS.items():
            high, low = (VDD, self.lows[r])
            end_high, end_low = (low, high) if r in self.flipped else (high, low)
            q = [(0, high if bit else low), (ramp0 - 2, high if bit else low), (ramp0 - 1, end_high if bit else end_low)]
            qb = [(0, low if bit else high), (ramp0 - 2, low if bit else high), (ramp0 - 1, end_low if bit else end_high)]
            if r in self.dips:
                at, q_level, qb_level = self.dips[r]
                wave = q if bit else q
                base = wave[0][1]
                wave[1:1] = [(at - 0.2, base), (at, q_level), (at + 0.2, base)]
                base = qb[0][1]
                qb[1:1] = [(at - 0.2, base), (at, qb_level), (at + 0.2, base)]
            self.source(out, f"q{r}c{c}", q)
            self.source(out, f"qb{r}c{c}", qb)
        written = [(0, 0)]
        for k, bit in hs.train_ends():
            t = hs.edge_ns(k + 1) - 1.0
            value = 1 - bit if self.written_wrong else bit
            written += [(t - 0.1, written[-1][1]), (t, value)]
        self.source(out, f"q{hs.WRITTEN_ROW}c{c}", [(t, VDD * v) for t, v in written])
        self.source(out, f"qb{hs.WRITTEN_ROW}c{c}", [(t, VDD * (1 - v)) for t, v in written])
        sen, rbl, dout = [(0, 0)], [(0, VDD)], [(0, 0)]
        for r in sorted(read_cycles(), key=lambda r: read_cycles()[r]):
            fall = sense_fall_ns(r)
            edge = hs.edge_ns(read_cycles()[r])
            sen += [(fall - 0.35, 0), (fall - 0.3, VDD), (fall - 0.02, VDD), (fall + 0.02, 0)]
            window = hs.CAPTURE_WINDOW_NS
            rbl += [(fall - window - 0.2, VDD), (fall - window - 0.1, self.early[r]), (fall - window, self.early[r]),
                    (fall, self.late[r]), (fall + 0.1, self.late[r]), (fall + 0.3, VDD)]
            level = VDD * self.douts[r]
            dout += [(edge + 1.5, dout[-1][1]), (edge + 1.55, level)]
        self.source(out, "sen", sen)
        self.source(out, f"rbl{c}", rbl)
        self.source(out, f"dout{c}", dout)
        ramp = hs.TRIP_RAMP_NS
        self.source(out, "force", [(0, 0), (ramp0, 0), (ramp0 + ramp, VDD), (ramp0 + 2 * ramp, 0)])
        up = ramp0 + ramp * self.trip / VDD + INVERTER_DELAY_NS
        down = ramp0 + ramp + ramp * (1 - self.trip / VDD) + INVERTER_DELAY_NS
        self.source(out, f"sense{c}", [(0, VDD), (up - 0.02, VDD), (up + 0.02, 0), (down - 0.02, 0), (down + 0.02, VDD)])
        out.append(".control")
        out.append(f"tran 20p {stop:.1f}n")
        out.append("let half = vdd_v/2")
        out.append('set half = "$&half"')
        out.append("set lost = 0")
        out.extend(hs.checks(c, node=lambda r, c, name: f"{name}{r}c{c}", sense=lambda c: f"sense{c}"))
        out.append(".endc")
        out.append(".end")
        return "\n".join(out) + "\n"

    def source(self, out, node, points):
        if node == self.drop:
            return
        points = sorted(points)
        text = " ".join(f"{t:.3f}n {v:.4f}" for t, v in points)
        out.append(f"v{node} {node} 0 pwl({text})")


def figures(plant, tmp_path, c=0):
    run = simulate(plant.deck(c), tmp_path, timeout=300)
    found = dict((name, value) for name, value in printed(run) if name in FIGURES)
    return found, run


def expected_margin(plant):
    values = [(plant.late[r] - plant.trip) * 1000 for r in ONES]
    values += [(plant.trip - plant.early[r]) * 1000 for r in ZEROS]
    return min(values)


def test_bench_is_current(tmp_path):
    out = tmp_path / "half_select.sp"
    subprocess.run([sys.executable, "scripts/gen_half_select.py", "-o", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "benches/half_select.sp").read_text()


def test_every_victim_is_read_once_and_the_trains_come_first():
    seq = hs.sequence()
    writes = [k for k, (kind, _, _) in enumerate(seq) if kind == "write"]
    reads = [r for kind, r, _ in seq if kind == "read"]
    assert writes == list(range(len(writes)))
    assert sorted(reads) == sorted(hs.VICTIMS) and hs.WRITTEN_ROW not in reads
    assert sum(len(bits) for _, bits in hs.TRAINS) == len(writes) == 50
    assert set(hs.VICTIMS.values()) == {0, 1}


def test_clean_column_gives_its_planted_figures(tmp_path):
    plant = Plant()
    plant.dips = {ONES[2]: (100.0, 1.10, 0.55), ZEROS[1]: (200.0, 0.65, VDD)}
    plant.early[ONES[0]] = plant.late[ONES[0]] = 1.05
    found, run = figures(plant, tmp_path)
    assert set(found) == set(FIGURES), run.stdout[-2000:]
    assert found["errors"] == 0
    assert found["margin_mv"] == pytest.approx(expected_margin(plant), abs=5)
    assert found["margin_mv"] == pytest.approx((1.05 - TRIP) * 1000, abs=5)
    assert found["one_q_min_v"] == pytest.approx(1.10, abs=0.01)
    assert found["one_qb_max_v"] == pytest.approx(0.55, abs=0.01)
    assert found["one_split_min_v"] == pytest.approx(1.10 - 0.55, abs=0.01)
    assert found["zero_q_max_v"] == pytest.approx(0.65, abs=0.01)


def test_trip_from_both_ramps_cancels_the_inverter_delay(tmp_path):
    plant = Plant()
    plant.trip = 0.95
    found, _ = figures(plant, tmp_path)
    assert found["margin_mv"] == pytest.approx(expected_margin(plant), abs=5)


@pytest.mark.parametrize("worst", [0, -1])
def test_worst_victim_is_found_in_either_order(tmp_path, worst):
    plant = Plant()
    plant.early[ONES[worst]] = plant.late[ONES[worst]] = 0.95
    plant.early[ONES[-1 - worst]] = plant.late[ONES[-1 - worst]] = 1.30
    plant.dips = {ONES[worst]: (300.0, 0.90, 0.80), ONES[-1 - worst]: (150.0, 1.40, 0.50)}
    found, _ = figures(plant, tmp_path)
    assert found["margin_mv"] == pytest.approx((0.95 - TRIP) * 1000, abs=5)
    assert found["one_q_min_v"] == pytest.approx(0.90, abs=0.01)
    assert found["one_qb_max_v"] == pytest.approx(0.80, abs=0.01)


def test_stored_0_is_taken_at_the_window_start_and_stored_1_at_sen_fall(tmp_path):
    plant = Plant()
    # both bitlines fall through the capture window; the early end is worse for a 0, the late
    # end for a 1
    plant.early[ZEROS[0]], plant.late[ZEROS[0]] = 0.50, 0.10
    plant.early[ONES[0]], plant.late[ONES[0]] = 1.20, 0.90
    found, _ = figures(plant, tmp_path)
    assert found["margin_mv"] == pytest.approx((TRIP - 0.50) * 1000, abs=5)
    plant.early[ZEROS[0]], plant.late[ZEROS[0]] = 0.20, 0.10
    found, _ = figures(plant, tmp_path)
    assert found["margin_mv"] == pytest.approx((0.90 - TRIP) * 1000, abs=5)


def test_flipped_victim_counts_its_state_and_its_read(tmp_path):
    plant = Plant()
    plant.flipped = {ONES[1]}
    plant.douts[ONES[1]] = 0
    found, _ = figures(plant, tmp_path)
    assert found["errors"] == 2


def test_wrong_read_alone_is_an_error(tmp_path):
    plant = Plant()
    plant.douts[ZEROS[2]] = 1
    found, _ = figures(plant, tmp_path, c=1)
    assert found["errors"] == 1


def test_written_row_left_wrong_is_an_error(tmp_path):
    plant = Plant()
    plant.written_wrong = True
    found, _ = figures(plant, tmp_path)
    assert found["errors"] == len(hs.TRAINS)


@pytest.mark.parametrize("missing", ["q3c0", "sense0", "dout0"])
def test_missing_node_fails_the_figures(tmp_path, missing):
    plant = Plant()
    plant.drop = missing
    found, run = figures(plant, tmp_path)
    assert found.get("errors", 1e3) >= 1e3 or found.get("margin_mv", -1e4) <= -1e4


def test_only_the_lifted_column_holds_its_lows():
    lines = hs.hold_state()
    for r, bit in hs.VICTIMS.items():
        low = "qb" if bit else "q"
        settled = [line for line in lines if line.startswith(".ic") and f"v({hs.cell(r, 0)}.{low})" in line]
        lifted = [line for line in lines if line.startswith(".ic") and f"v({hs.cell(r, 1)}.{low})={{low{r}}}" in line]
        assert not settled and len(lifted) == 1
    deck = hs.deck()
    for r in hs.VICTIMS:
        assert f"alterparam low{r} = $&start" in deck
    assert deck.index("\nop\n") < deck.index("alterparam") < deck.index("\nreset\n") < deck.index("\ntran ")
