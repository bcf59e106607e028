"""The model bench, benches/model: the measurements of its read decks on synthetic waveforms,
and the figure handling and arithmetic of run.py."""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest
from synthetic import bench_environment, printed, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model"
TEST_TIMING = ROOT / "tests" / "cases" / "model_timing" / "sram16x16_timing.svh"

spec = importlib.util.spec_from_file_location("model_run", BENCH / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

VDD = 1.8
RAMP_NS = 0.1
HALF_NS = RAMP_NS / 2
BITS = 16
FIRST_WORD = 0x5A5A
SECOND_WORD = 0xA5A5

# read.sp: ramp starts, ns
WL_EN_AT = 2.3
WL5_AT = 2.6
SEN_AT = 3.4

# macro_read.sp: the clock of the deck, and its two read edges
CLOCK = "pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)"
READ_EDGES_NS = (22.0, 42.0)


def control(deck):
    """The deck's own .control section, from the committed file."""
    found = re.search(r"^\.control$.*?^\.endc$", (BENCH / deck).read_text(), re.M | re.S)
    assert found, f"{deck} has no .control section"
    return found[0]


def ramps(node, level, moves):
    """A source holding node at level, then ramping at each (start_ns, level) in turn."""
    points = [f"0 {level}"]
    for start, new in moves:
        points += [f"{start:.4f}n {level}", f"{start + RAMP_NS:.4f}n {new}"]
        level = new
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def synthetic_deck(deck, sources):
    lines = [f"{Path(deck).stem}: the deck's measurements on synthetic nets", ".param vdd=1.8",
             ".csparam vdd_v={vdd}", "vsup vdd 0 {vdd}", *sources, control(deck), ".end"]
    return "\n".join(lines) + "\n"


def figures(deck_text, tmp_path):
    ran = simulate(deck_text, tmp_path, timeout=60)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return dict(printed(ran))


def bit(word, index):
    return (word >> index) & 1


# read.sp

def read_deck(dout_at, still=()):
    """Word 5 read with each dout ramp starting at dout_at[bit] ns, bits in still never moving."""
    sources = [ramps("rwl_en", 0, [(WL_EN_AT, VDD)]), ramps("rwl5", 0, [(WL5_AT, VDD)]),
               ramps("sen", 0, [(SEN_AT, VDD)])]
    for index in range(BITS):
        value = bit(run.READ_DATA, index)
        moves = [] if index in still else [(dout_at[index], VDD * value)]
        sources.append(ramps(f"dout{index}", VDD * (1 - value), moves))
    # saved and written by the deck, not measured
    sources += ["vrrbl rrbl 0 0", "vrbl0 rbl0 0 0", "vrbl1 rbl1 0 0"]
    return synthetic_deck("read.sp", sources)


def spread(order):
    return [3.5 + 0.02 * (index if order == "rising" else BITS - 1 - index) for index in range(BITS)]


def test_read_stages(tmp_path):
    values = figures(read_deck(spread("rising")), tmp_path)
    assert values["wordline_ns"] == pytest.approx(WL5_AT - WL_EN_AT, abs=1e-4)
    assert values["replica_ns"] == pytest.approx(SEN_AT - WL5_AT, abs=1e-4)
    assert values["crossed"] == BITS


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_read_output_is_the_slowest_bit(tmp_path, order):
    values = figures(read_deck(spread(order)), tmp_path)
    assert values["output_ns"] == pytest.approx(3.5 + 0.02 * (BITS - 1) - SEN_AT, abs=1e-4)


@pytest.mark.parametrize("slow", [0, 6, 15])
def test_read_output_follows_one_slow_bit(tmp_path, slow):
    dout_at = [3.5] * BITS
    dout_at[slow] = 4.25
    assert figures(read_deck(dout_at), tmp_path)["output_ns"] == pytest.approx(4.25 - SEN_AT, abs=1e-4)


@pytest.mark.parametrize("still", [0, 9, 15])
def test_read_with_a_bit_that_never_moves_fails(tmp_path, still):
    values = figures(read_deck(spread("falling"), still=(still,)), tmp_path)
    assert values["crossed"] == BITS - 1
    assert values["output_ns"] > 1000


# macro_read.sp

def macro_deck(first_at, second_at, first_word=FIRST_WORD, second_word=SECOND_WORD, writes=True):
    """Every dout starts low, takes first_word at first_at[bit] ns after the edge at 22 ns and
    second_word at second_at[bit] ns after the edge at 42 ns; a bit that keeps its level does not
    move. The writes' nets are those of write_nets, unless writes is False."""
    sources = [f"vclk clk 0 {CLOCK}"]
    if writes:
        sources += write_nets([[0.5] * BITS, [0.6] * BITS], (2.0, 2.1), (2.2, 2.3))
    for index in range(BITS):
        moves, level = [], 0
        for edge, delays, word in zip(READ_EDGES_NS, (first_at, second_at), (first_word, second_word)):
            if bit(word, index) != level:
                level = bit(word, index)
                moves.append((edge + delays[index], VDD * level))
        sources.append(ramps(f"dout{index}", 0, moves))
    return synthetic_deck("macro_read.sp", sources)


def test_macro_read_times_both_reads(tmp_path):
    values = figures(macro_deck([1.2] * BITS, [1.3] * BITS), tmp_path)
    assert values["failed"] == 0
    assert values["transistor_access_ns"] == pytest.approx(1.3 + HALF_NS, abs=1e-4)


@pytest.mark.parametrize("slow_read", [0, 1])
@pytest.mark.parametrize("slow", [1, 14])
def test_macro_read_access_is_the_slowest_bit_of_either_read(tmp_path, slow_read, slow):
    delays = [[1.0 + 0.01 * index for index in range(BITS)], [1.1 - 0.01 * index for index in range(BITS)]]
    delays[slow_read][slow] = 2.4
    values = figures(macro_deck(*delays), tmp_path)
    assert values["failed"] == 0
    assert values["transistor_access_ns"] == pytest.approx(2.4 + HALF_NS, abs=1e-4)


@pytest.mark.parametrize("read, still", [(0, 3), (1, 0), (1, 15)])
def test_macro_read_that_moves_too_few_bits_fails(tmp_path, read, still):
    # the stuck bit keeps its level through that read
    words = [FIRST_WORD, SECOND_WORD]
    words[read] ^= 1 << still
    values = figures(macro_deck([1.2] * BITS, [1.3] * BITS, *words), tmp_path)
    assert values["failed"] > 0
    assert values["transistor_access_ns"] > 1000


def test_macro_read_counts_each_read_on_its_own(tmp_path):
    # bit 0 of 5a5a is low: the first read moves it anyway, so the second read, which should move
    # all 16 bits, moves only 15
    values = figures(macro_deck([1.2] * BITS, [1.3] * BITS, first_word=FIRST_WORD | 1), tmp_path)
    assert values["failed"] > 0
    assert values["transistor_access_ns"] > 1000


# run.py

@pytest.mark.parametrize("line, figure", [
    ("output_ns = 1.000250e+03", ("output_ns", 1000.25)),
    ("hold_ns = -6.250000e-02", ("hold_ns", -0.0625)),
    ("  crossed   =  1.600000e+01  ", ("crossed", 16.0)),
    ("access_ns = 3.0000", ("access_ns", 3.0)),
    ("t_wl                =  2.650000e-09 at=  2.650000e-09", None),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", None),
    ("v(dout0) = 1.8", None),
])
def test_figure_pattern(line, figure):
    match = run.FIGURE.match(line.strip())
    assert (match and (match[1], float(match[2]))) == (figure if figure else None)


def test_simulate_reads_the_figures_of_its_log(tmp_path, monkeypatch):
    source = tmp_path / "source"
    folder = tmp_path / "run"
    source.mkdir()
    folder.mkdir()
    (source / "read.sp").write_text(read_deck(spread("rising")))
    monkeypatch.setattr(run, "BENCH", source)
    values = run.simulate(folder, "read.sp")
    assert (folder / "read.log").exists()
    assert values["wordline_ns"] == pytest.approx(WL5_AT - WL_EN_AT, abs=1e-4)
    assert values["output_ns"] == pytest.approx(3.5 + 0.02 * (BITS - 1) - SEN_AT, abs=1e-4)
    assert values["crossed"] == BITS
    # the measures print as figures too
    assert values["t_enable"] == pytest.approx((WL_EN_AT + HALF_NS) * 1e-9, rel=1e-6)


def test_simulate_stops_when_ngspice_fails(tmp_path, monkeypatch):
    source = tmp_path / "source"
    folder = tmp_path / "run"
    source.mkdir()
    folder.mkdir()
    (source / "broken.sp").write_text("broken\n.include absent.spice\nv1 a 0 1\n.end\n")
    monkeypatch.setattr(run, "BENCH", source)
    with pytest.raises(SystemExit, match="ngspice failed on broken.sp"):
        run.simulate(folder, "broken.sp")


def test_need_stops_on_a_missing_figure():
    assert run.need({"start_ns": 0.8}, "start_ns", "start.sp") == 0.8
    with pytest.raises(SystemExit, match="start.sp printed no start_ns"):
        run.need({"start_clock_to_q_ns": 0.2}, "start_ns", "start.sp")


def test_storage_puts_word_5_on_its_cells():
    lines = run.storage("xarr.").splitlines()
    switches = [line.split() for line in lines if line.startswith("shold_")]
    # four held nodes a cell, each through a switch that the common hold_on line opens
    assert len(switches) == 4 * run.WORDS * run.BITS
    assert all(words[3:] == ["hold_on", "0", "hold_sw"] for words in switches)
    assert any(line.startswith(".model hold_sw sw ") for line in lines)
    assert any(line.startswith("vhold_on hold_on 0 pwl(0 1 1p 0)") for line in lines)
    levels = {words[1]: words[2] for words in switches}
    # a5a5 reads the same from either end, so word 0 (a5c3) checks the bit order
    for word, data in ((5, SECOND_WORD), (0, 0xA5C3)):
        for index in range(BITS):
            value = bit(data, index)
            assert levels[f"xarr.xr{word}c{index}_q"] == ("vdd" if value else "0")
            assert levels[f"xarr.xr{word}c{index}_qb"] == ("0" if value else "vdd")
            assert levels[f"xarr.xr{word}c{index}_a0"] == "0"
            assert levels[f"xarr.xr{word}c{index}_a1"] == "0"

    # the cells named by row and column sit on read wordline 5 and on the column lines of their bit
    array = (ROOT / "spice" / "sram_array.spice").read_text()
    for index in range(BITS):
        assert re.search(rf"^xr5c{index} rwl5 wwl5 wz{index} wo{index} rbl{index} ", array, re.M)


def block_figures(transistors=3.0):
    """The block decks' figures, with the delays of the test include."""
    return {
        "start.sp": {"start_clock_to_q_ns": 0.12, "start_ns": 1.0},
        "read.sp": {"wordline_ns": 0.25, "replica_ns": 1.125, "output_ns": 0.5, "crossed": 16},
        "macro_read.sp": {"transistor_access_ns": transistors, "failed": 0, "write_ns": 1.375, "cycle_ns": 4.25},
    }


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    """The environment of a model bench run in tmp_path at corner 'test', whose committed timing is
    the test include; the decks' figures are left to each test."""
    bench_environment(monkeypatch, tmp_path, tmp_path)
    timing = tmp_path / "timing_tree"
    (timing / "test").mkdir(parents=True)
    shutil.copy(TEST_TIMING, timing / "test" / "sram16x16_timing.svh")
    monkeypatch.setattr(run, "TIMING", timing)
    return tmp_path


def fake_benches(monkeypatch, clock_to_q, decks):
    """registers.clock_to_q giving clock_to_q, or raising it, and every block deck giving its figures."""
    asked = []

    def fake_clock_to_q(folder):
        asked.append(folder)
        if isinstance(clock_to_q, BaseException):
            raise clock_to_q
        return clock_to_q

    monkeypatch.setattr(run.registers, "clock_to_q", fake_clock_to_q)
    monkeypatch.setattr(run, "simulate", lambda folder, deck: decks[deck])
    return asked


@pytest.mark.parametrize("transistors, error_pct", [(2.4, "25.00"), (3.75, "20.00")])
def test_access_error_against_the_transistors(bench_folder, monkeypatch, capsys, transistors, error_pct):
    # the delays of the test include, so the model reads in 3 ns
    asked = fake_benches(monkeypatch, 0.125, block_figures(transistors))
    run.main()
    assert asked == [bench_folder]

    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert values["access_ns"] == "3.0000"
    assert values["transistor_access_ns"] == f"{transistors:.4f}"
    assert values["access_error_pct"] == error_pct
    # the include written for the run holds the same delays and window as the test include
    written = (bench_folder / "timing" / "test" / "sram16x16_timing.svh").read_text()
    assert written.splitlines()[1:] == TEST_TIMING.read_text().splitlines()[1:]


def test_clock_to_q_exit_stops_the_bench(bench_folder, monkeypatch):
    message = "registers: the clock to output case did not capture its data"
    fake_benches(monkeypatch, SystemExit(message), block_figures())
    with pytest.raises(SystemExit, match=f"^{message}$"):
        run.main()
    assert not (bench_folder / "timing").exists()


@pytest.mark.parametrize("deck, name", [("start.sp", "start_ns"), ("read.sp", "output_ns"),
                                        ("macro_read.sp", "write_ns")])
def test_missing_figure_stops_the_bench(bench_folder, monkeypatch, deck, name):
    decks = block_figures()
    del decks[deck][name]
    fake_benches(monkeypatch, 0.125, decks)
    with pytest.raises(SystemExit, match=f"{deck} printed no {name}"):
        run.main()


@pytest.mark.parametrize("setup_ns, hold_ns", [("0.063", "0.020"), ("0.085", "-0.013")])
def test_window_comes_from_the_corner_timing(bench_folder, monkeypatch, setup_ns, hold_ns):
    committed = run.TIMING / "test" / "sram16x16_timing.svh"
    committed.write_text(run.registers.with_window(committed.read_text(), float(setup_ns), float(hold_ns)))
    fake_benches(monkeypatch, 0.133, block_figures())
    run.main()
    written = (bench_folder / "timing" / "test" / "sram16x16_timing.svh").read_text()
    assert f"SETUP_NS = {setup_ns};" in written
    assert f"HOLD_NS = {hold_ns};" in written
    assert "CLOCK_TO_Q_NS = 0.133;" in written


def test_bench_stops_without_the_corner_timing(bench_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    fake_benches(monkeypatch, 0.125, block_figures())
    with pytest.raises(SystemExit, match="is missing"):
        run.main()


# macro_read.sp, the write and the shortest cycle

WRITE_EDGES_NS = (12.0, 32.0)


def write_nets(write_at, run_ends, precharge_ends):
    """Fake array, control and macro nets under xdut: every bit of word 10 and then of word 5
    flips, both nodes ramping write_at[write][bit] ns after the write's edge; write_run falls
    run_ends[write] ns after it, and pc_b precharge_ends[read] ns after each read's edge."""
    array = [".subckt fake_array"]
    for write, (edge, word, data) in enumerate(zip(WRITE_EDGES_NS, (10, 5), (FIRST_WORD, SECOND_WORD))):
        for index in range(BITS):
            new = bit(data, index)
            start = edge + write_at[write][index]
            array.append(ramps(f"xr{word}c{index}_q", VDD * (1 - new), [(start, VDD * new)]))
            array.append(ramps(f"xr{word}c{index}_qb", VDD * new, [(start, VDD * (1 - new))]))
    array.append(".ends")
    run_moves = []
    for edge, end in zip(WRITE_EDGES_NS, run_ends):
        run_moves += [(edge + 0.3, VDD), (edge + end - HALF_NS, 0)]
    control = [".subckt fake_control", ramps("write_run", 0, run_moves), ".ends"]
    pc_moves = []
    for edge, end in zip(READ_EDGES_NS, precharge_ends):
        pc_moves += [(edge + 0.8, VDD), (edge + end - HALF_NS, 0)]
    top = [".subckt fake_macro", "xarr fake_array", "xctl fake_control", ramps("pc_b", 0, pc_moves), ".ends",
           "xdut fake_macro"]
    return array + control + top


def write_deck(write_at, run_ends, precharge_ends):
    deck = macro_deck([1.2] * BITS, [1.3] * BITS, writes=False)
    return deck.replace(".control", "\n".join(write_nets(write_at, run_ends, precharge_ends)) + "\n.control", 1)


@pytest.mark.parametrize("slow_write", [0, 1])
def test_macro_write_is_the_last_node_into_its_band_of_either_write(tmp_path, slow_write):
    write_at = [[0.5 + 0.01 * index for index in range(BITS)], [0.6 - 0.01 * index for index in range(BITS)]]
    write_at[slow_write][7] = 1.1
    values = figures(write_deck(write_at, (2.0, 2.1), (2.2, 2.3)), tmp_path)
    # a ramp of 0.1 ns crosses 90% or 10% of its swing 0.09 ns after it starts
    assert values["write_ns"] == pytest.approx(1.1 + 0.09, abs=1e-3)


@pytest.mark.parametrize("run_ends, precharge_ends, longest", [((3.1, 2.0), (2.2, 2.3), 3.1),
                                                               ((2.0, 2.1), (2.2, 3.4), 3.4)])
def test_macro_cycle_is_the_longest_sequence_of_the_four_accesses(tmp_path, run_ends, precharge_ends, longest):
    write_at = [[0.5] * BITS, [0.6] * BITS]
    values = figures(write_deck(write_at, run_ends, precharge_ends), tmp_path)
    assert values["cycle_ns"] == pytest.approx(longest, abs=1e-3)


def test_macro_write_without_storage_nets_fails(tmp_path):
    values = figures(macro_deck([1.2] * BITS, [1.3] * BITS, writes=False), tmp_path)
    assert values["failed"] > 0
    assert values["transistor_access_ns"] > 1000


def test_macro_write_that_leaves_a_node_outside_its_band_fails(tmp_path):
    write_at = [[0.5] * BITS, [0.6] * BITS]
    write_at[1][3] = 9.5
    values = figures(write_deck(write_at, (2.0, 2.1), (2.2, 2.3)), tmp_path)
    assert values["failed"] > 0
    assert values["transistor_access_ns"] > 1000
