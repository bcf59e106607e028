"""The input window bench: registers.sp run whole on stand-in cells with planted delays, and the
figure handling of benches/model/window.py and run.py."""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest
from synthetic import bench_environment, printed, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model"
TEST_TIMING = ROOT / "tests" / "cases" / "model_timing" / "sram16x16_timing.svh"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("model_run", BENCH / "run.py")
window = load("model_window", BENCH / "window.py")

VDD = 1.8
GROUPS = ("address_rise", "address_fall", "din_rise", "din_fall")
# data that changed during the cycle, and data already there at its start
HOLD_STATES = ("changed", "steady")
SETUPS = [f"{group}_setup_ps" for group in GROUPS]
HOLDS = [f"{group}_{state}_hold_ps" for group in GROUPS for state in HOLD_STATES]

# planted delays, ps: the pins' buffers, the clocks inside the registers, the flops' output
CLKBUF_PS = 150
BUF_PS = 80
ADDRESS_CLOCK_PS = 60
DIN_CLOCK_PS = 90
CLOCK_TO_Q_PS = 100

# Each flop's data delay to its sampling point for a rising and a falling edge, ps. The latest
# rise and fall of each kind sit on both sources' pins (a3 and d9 rise, a0 and d14 fall), so that
# a setup taken over one source's pins is seen. The odd values put every boundary about half a step
# short of a lead or lag that the search tries, clear of both ends of the figure's tolerance.
DATA_PS = {"ce": (50, 50), "we": (50, 50), "a0": (150, 190), "a2": (140, 131), "a1": (98, 150), "a3": (218, 100)}
DATA_PS.update({f"d{bit}": (130, 120) for bit in range(0, 16, 2)})
DATA_PS.update({f"d{bit}": (110, 130) for bit in range(1, 16, 2)})
DATA_PS.update({"d9": (178, 130), "d14": (130, 201), "d4": (130, 58), "d11": (81, 130)})
# the setup searches move every pin of a kind at once, each hold search the pins of one source
SETUP_FLOPS = {"address": ("a0", "a1", "a2", "a3"), "din": tuple(f"d{bit}" for bit in range(16))}
HOLD_FLOPS = {"address_rise": ("a0", "a2"), "address_fall": ("a1", "a3"),
              "din_rise": tuple(f"d{bit}" for bit in range(0, 16, 2)),
              "din_fall": tuple(f"d{bit}" for bit in range(1, 16, 2))}

# The deck bisects 7 times over 0.6 ns and prints its last capture, at most one step on the
# capturing side of the boundary. The flops' 1 ps tracking and their gates' 40 mV width move that
# boundary by a picosecond or two.
STEP_PS = 600 / 2**7
SLACK_PS = 2.0


def clock_ps(flop):
    return DIN_CLOCK_PS if flop.startswith("d") else ADDRESS_CLOCK_PS


def expected(group):
    """Setup and hold at the pins. The latest flop of the kind on the group's edge sets the setup,
    and the earliest flop of the group's source on the edge back sets the hold."""
    kind, edge = group.split("_")
    rise = edge == "rise"
    setup = max(DATA_PS[flop][0 if rise else 1] - clock_ps(flop) for flop in SETUP_FLOPS[kind])
    hold = max(clock_ps(flop) - DATA_PS[flop][1 if rise else 0] for flop in HOLD_FLOPS[group])
    return setup, hold


def delay_line(name, source, target, ground, delay_ps):
    """target copies source delay_ps later, through a matched lossless line."""
    # A line sets a breakpoint one delay after any reversal of its input's slope larger than abs
    # (1 V/s by default), so rounding noise on flat inputs echoed through the lines and stalled
    # the time step. No input here reverses, so abs is set out of reach.
    return [f"b{name} {name}_drive {ground} v = 2*v({source}, {ground})",
            f"r{name}_in {name}_drive {name}_in 50",
            f"t{name} {name}_in {ground} {name}_out {ground} z0=50 td={delay_ps}p abs=1e12",
            f"r{name}_out {name}_out {ground} 50",
            f"b{name}_copy {target} {ground} v = v({name}_out, {ground})"]


def flop(name, clock, rise_ps, fall_ps):
    """Master tracking while the clock is low, slave while it is high, each through 100 ohm onto 10 fF.
    The data reaches the master rise_ps after it rises and fall_ps after it falls."""
    # of an edge's two delayed copies, max passes the earlier rise and the later fall
    pick = "max" if rise_ps < fall_ps else "min"
    return [*delay_line(f"r{name}", name, f"{name}_rise", "vss", rise_ps),
            *delay_line(f"f{name}", name, f"{name}_fall", "vss", fall_ps),
            f"b{name}_sample {name}_sample vss v = {pick}(v({name}_rise, vss), v({name}_fall, vss))",
            f"b{name}_master vss {name}_master i = 10m*(v({name}_sample, vss) - v({name}_master, vss))"
            f"*open(v({clock}, vss))",
            f"c{name}_master {name}_master vss 10f",
            f"b{name}_slave vss {name}_slave i = 10m*(v({name}_master, vss) - v({name}_slave, vss))"
            f"*(1 - open(v({clock}, vss)))",
            f"c{name}_slave {name}_slave vss 10f",
            *delay_line(f"q{name}", f"{name}_slave", f"{name}_q", "vss", CLOCK_TO_Q_PS)]


def stand_ins(data_ps, dead=(), unstable=False):
    """The cells that registers.sp includes, with their real ports; flops in dead never sample, and
    unstable adds a node that has no solution in the steady hold search."""
    names = ["ce", "we", "a0", "a1", "a2", "a3", *(f"d{bit}" for bit in range(16))]
    regs = [f".subckt input_regs clk {' '.join(names)} {' '.join(name + '_q' for name in names)} vdd vss",
            *delay_line("address_clock", "clk", "clock", "vss", ADDRESS_CLOCK_PS),
            *delay_line("din_clock", "clk", "din_clock", "vss", DIN_CLOCK_PS)]
    for name in names:
        clock = "vdd" if name in dead else "din_clock" if name.startswith("d") else "clock"
        regs += flop(name, clock, *data_ps[name])
    if unstable:
        # addr0 high with addr1 low before the first edge happens in the steady hold search only,
        # so each of its transients stops there on a time step too small
        regs += [f"bunstable loop vss v = (v(a0, vss) > {VDD / 2} && v(a1, vss) < {VDD / 2} && time < 2n)"
                 " ? (v(loop, vss) < 0.5 ? 1 : 0) : 0",
                 "rloop loop vss 1k"]
    regs.append(".ends")
    lines = [f".param vdd={VDD}",
             # ideal switches stalled the time step, so the flops pass charge through a smooth
             # gate; it never shuts below 10 nS, so that no node floats at the operating point
             f".func open(clock) {{1u + 1/(1 + exp((clock - {VDD / 2})/0.02))}}",
             ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X",
             *delay_line("x", "A", "X", "VGND", BUF_PS), ".ends",
             ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X",
             *delay_line("x", "A", "X", "VGND", CLKBUF_PS), ".ends",
             # logic the registers only load: outputs held low, inputs left open
             ".subckt ctl_delay a y vdd vss", "ry y vss 1k", ".ends",
             ".subckt ctl_inv a y vdd vss", "ry y vss 1k", ".ends",
             ".subckt ctl_nor3 a b c y vdd vss", "ry y vss 1k", ".ends",
             ".subckt rdec_pre x0 x1 p0 p1 p2 p3 vdd vss",
             *(f"rp{index} p{index} vss 1k" for index in range(4)), ".ends",
             *regs]
    return "\n".join(lines)


def registers_deck(data_ps=DATA_PS, dead=(), unstable=False):
    """The committed registers.sp with its includes replaced by the stand-ins."""
    text = (BENCH / "registers.sp").read_text()
    includes = re.findall(r"^\.include .*\n", text, re.M)
    assert includes == [".include header.spice\n", ".include cells.spice\n", ".include kit_cells.spice\n"]
    first = text.index(includes[0])
    rest = text[first:]
    for include in includes:
        rest = rest.replace(include, "", 1)
    return text[:first] + stand_ins(data_ps, dead, unstable) + "\n" + rest


def run_registers(tmp_path, data_ps=DATA_PS, dead=()):
    ran = simulate(registers_deck(data_ps, dead), tmp_path, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    # ngspice carries on past a failed analysis and still exits 0
    assert "Error" not in ran.stdout + ran.stderr, ran.stdout + ran.stderr
    return ran


# registers.sp on the stand-ins

def test_planted_window_is_inside_the_search():
    # the searches cover leads and lags of -0.2 to 0.4 ns at the sources, and the pins see the
    # clock CLKBUF_PS - BUF_PS later than the data; every window stays 100 ps clear of both ends
    for group in GROUPS:
        setup, hold = expected(group)
        assert -200 + 100 <= setup - CLKBUF_PS + BUF_PS <= 400 - 100
        assert -200 + 100 <= hold + CLKBUF_PS - BUF_PS <= 400 - 100
    # no two setups and no two holds are within reach of each other's search, so a swapped one is seen
    for kind in (0, 1):
        values = sorted(expected(group)[kind] for group in GROUPS)
        assert min(b - a for a, b in zip(values, values[1:])) > 2 * (STEP_PS + SLACK_PS)


def test_registers_find_the_planted_window(tmp_path):
    figures = dict(printed(run_registers(tmp_path)))
    # the slave follows within a picosecond or two of its clock
    assert figures["clock_to_q_ns"] == pytest.approx((ADDRESS_CLOCK_PS + CLOCK_TO_Q_PS) / 1000, abs=0.003)

    for group in GROUPS:
        setup, hold = expected(group)
        # on the capturing side, at most a step beyond the boundary
        assert setup - SLACK_PS <= figures[f"{group}_setup_ps"] <= setup + STEP_PS + SLACK_PS, group
        for state in HOLD_STATES:
            assert hold - SLACK_PS <= figures[f"{group}_{state}_hold_ps"] <= hold + STEP_PS + SLACK_PS, group

    worst_setup = max(expected(group)[0] for group in GROUPS)
    worst_hold = max(expected(group)[1] for group in GROUPS)
    setup, hold = run.window(figures)
    assert worst_setup - SLACK_PS <= setup <= worst_setup + STEP_PS + SLACK_PS
    assert worst_hold - SLACK_PS <= hold <= worst_hold + STEP_PS + SLACK_PS


# a flop that never captures takes away its kind's setup for both edges, and its source's holds
@pytest.mark.parametrize("fault, missing", [
    ("slow", ["din_rise_setup_ps", "din_fall_setup_ps"]),
    ("dead", ["address_rise_setup_ps", "address_fall_setup_ps", "address_rise_changed_hold_ps",
              "address_rise_steady_hold_ps"]),
])
def test_registers_without_a_capture_print_no_figure(tmp_path, fault, missing):
    data_ps = dict(DATA_PS)
    dead = ()
    if fault == "slow":
        # one odd din bit misses even the earliest flip of the setup search
        data_ps["d7"] = (1500, 1500)
    else:
        dead = ("a2",)
    ran = run_registers(tmp_path, data_ps, dead)
    figures = dict(printed(ran))

    for name in missing:
        assert re.search(rf"^{name} = none$", ran.stdout, re.M), name
    assert [name for name in SETUPS + HOLDS if name not in figures] == missing
    # the bit that never samples also keeps the clock to output from being printed
    assert ("clock_to_q_ns" in figures) == (fault == "slow")
    with pytest.raises(SystemExit, match=f"registers.sp printed no {missing[0]}"):
        run.window(figures)


def test_registers_print_no_window_after_a_short_transient(tmp_path):
    ran = simulate(registers_deck(unstable=True), tmp_path, timeout=300)
    output = ran.stdout + ran.stderr
    # every transient of the steady hold search stops early, and no other
    assert output.count("Timestep too small") == 7, output
    assert re.search(r"^registers: a transient did not reach its end$", ran.stdout, re.M), output

    # the clock to output runs ahead of the searches, outside the guard
    figures = dict(printed(ran))
    assert "clock_to_q_ns" in figures
    assert not re.search(r"_(setup|hold)_ps\b", ran.stdout)
    with pytest.raises(SystemExit, match="registers.sp printed no address_rise_setup_ps"):
        run.window(figures)


# window.py, the model's window

def test_model_window_reads_the_include():
    assert window.model_window(TEST_TIMING) == (0.2, 0.1)


def test_model_window_stops_on_a_missing_include(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        window.model_window(tmp_path / "sram16x16_timing.svh")


@pytest.mark.parametrize("name, times", [("SETUP_NS", 0), ("SETUP_NS", 2), ("HOLD_NS", 0), ("HOLD_NS", 2)])
def test_model_window_stops_unless_each_name_is_given_once(tmp_path, name, times):
    lines = TEST_TIMING.read_text().splitlines(keepends=True)
    line = next(line for line in lines if f" {name} " in line)
    lines = [other for other in lines if other is not line] + [line] * times
    timing = tmp_path / "sram16x16_timing.svh"
    timing.write_text("".join(lines))
    with pytest.raises(SystemExit, match=f"gives {name} {times} times"):
        window.model_window(timing)


# run.py's window and window.py's main on given figures

def group_figures(setups, holds):
    """Figures of registers.sp: a setup for each group, and a hold for each group and state."""
    assert len(setups) == len(SETUPS) and len(holds) == len(HOLDS)
    return dict(zip(SETUPS + HOLDS, setups + holds))


@pytest.mark.parametrize("worst", range(len(HOLDS)))
def test_window_is_the_worst_group(worst):
    setups = [120.0, 95.5, -30.0, 60.25]
    holds = [-80.0, -82.5, -15.0, -20.0, 45.5, 40.0, 10.0, 12.5]
    setups[worst % len(SETUPS)] = 240.5
    holds[worst] = 130.25
    assert run.window(group_figures(setups, holds)) == (240.5, 130.25)


@pytest.mark.parametrize("name", SETUPS + HOLDS)
def test_window_stops_on_a_missing_figure(name):
    figures = group_figures([1.0] * len(SETUPS), [2.0] * len(HOLDS))
    del figures[name]
    with pytest.raises(SystemExit, match=f"registers.sp printed no {name}"):
        run.window(figures)


@pytest.fixture
def window_folder(tmp_path, monkeypatch):
    """A bench folder, and a source tree whose only timing include is the test one, at corner 'test'."""
    folder = tmp_path / "run"
    folder.mkdir()
    tree = tmp_path / "tree"
    (tree / "model" / "timing" / "test").mkdir(parents=True)
    shutil.copy(TEST_TIMING, tree / "model" / "timing" / "test" / "sram16x16_timing.svh")
    monkeypatch.setattr(window, "ROOT", tree)
    bench_environment(monkeypatch, folder, tmp_path)
    return folder


def main_output(monkeypatch, capsys, figures):
    decks = []

    def fake_simulate(folder, deck):
        decks.append(deck)
        return figures

    monkeypatch.setattr(window, "simulate", fake_simulate)
    window.main()
    assert decks == ["registers.sp"]
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


@pytest.mark.parametrize("setups, holds, setup_slack, hold_slack", [
    ([150.0, 180.5, 120.0, -10.0], [-40.0, -45.0, 30.0, 25.0, 62.5, 50.0, 60.0, 55.0], "19.5", "37.5"),
    ([212.5, 180.5, 120.0, -10.0], [-40.0, -45.0, 30.0, 25.0, 62.5, 50.0, 60.0, 112.5], "-12.5", "-12.5"),
    ([-50.0, -60.0, -70.0, -80.0], [100.0, 90.0, 99.5, 0.0, 0.0, 0.0, -1.0, -2.0], "250.0", "0.0"),
])
def test_main_prints_the_slack_of_the_model(window_folder, monkeypatch, capsys, setups, holds, setup_slack,
                                            hold_slack):
    figures = group_figures(setups, holds)
    values = main_output(monkeypatch, capsys, figures)
    assert values["model_setup_ps"] == "200.0"
    assert values["model_hold_ps"] == "100.0"
    assert values["setup_ps"] == f"{max(setups):.1f}"
    assert values["hold_ps"] == f"{max(holds):.1f}"
    assert values["setup_slack_ps"] == setup_slack
    assert values["hold_slack_ps"] == hold_slack
    for name, value in figures.items():
        assert values[name] == f"{value:.1f}"
    assert (window_folder / "kit_cells.spice").is_file()


def test_main_hold_above_the_model_is_negative(window_folder, monkeypatch, capsys):
    holds = [0.0] * len(HOLDS)
    holds[HOLDS.index("address_fall_steady_hold_ps")] = 125.0
    values = main_output(monkeypatch, capsys, group_figures([10.0] * len(SETUPS), holds))
    assert float(values["hold_slack_ps"]) == -25.0
    assert float(values["setup_slack_ps"]) == 190.0


def test_main_stops_on_a_missing_figure(window_folder, monkeypatch, capsys):
    figures = group_figures([10.0] * len(SETUPS), [0.0] * len(HOLDS))
    del figures["din_rise_changed_hold_ps"]
    with pytest.raises(SystemExit, match="registers.sp printed no din_rise_changed_hold_ps"):
        main_output(monkeypatch, capsys, figures)


def test_main_stops_without_the_corner_include(window_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(SystemExit, match="is missing"):
        main_output(monkeypatch, capsys, group_figures([10.0] * len(SETUPS), [0.0] * len(HOLDS)))
