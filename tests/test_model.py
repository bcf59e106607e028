"""Known-answer runs of the timed model, model/sram16x16.sv, in Icarus with the test delays in
tests/cases/model_timing."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMING = CASES / "model_timing"
MODEL = ROOT / "model" / "sram16x16.sv"

# the test include
ACCESS_NS = 0.125 + 1.000 + 0.250 + 1.125 + 0.500
READ_EDGES_NS = (22.0, 52.0, 62.0)


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def compile_bench(folder, bench, include=TIMING):
    tools()
    build = folder / (Path(bench).stem + ".vvp")
    command = ["iverilog", "-g2012", "-o", str(build), str(MODEL), str(bench)]
    if include is not None:
        command[2:2] = ["-I", str(include)]
    return subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=60), build


def run(build, *plusargs):
    ran = subprocess.run(["vvp", "-n", str(build), *plusargs], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


@pytest.fixture(scope="module")
def window(tmp_path_factory):
    compiled, build = compile_bench(tmp_path_factory.mktemp("window"), CASES / "model" / "tb_window.sv")
    assert compiled.returncode == 0, compiled.stderr
    return build


def test_include_sums_to_three_nanoseconds():
    text = (TIMING / "sram16x16_timing.svh").read_text()
    delays = dict(re.findall(r"localparam real (\w+) = ([0-9.]+);", text))
    stages = ["CLOCK_TO_Q_NS", "START_NS", "WORDLINE_NS", "REPLICA_NS", "OUTPUT_NS"]
    assert sum(float(delays[name]) for name in stages) == pytest.approx(ACCESS_NS)
    assert len({delays[name] for name in stages}) == len(stages)
    assert (float(delays["SETUP_NS"]), float(delays["HOLD_NS"])) == (0.2, 0.1)


# access and hold of dout

def test_read_data_appears_exactly_one_access_after_the_edge(tmp_path):
    compiled, build = compile_bench(tmp_path, CASES / "model" / "tb_access.sv")
    assert compiled.returncode == 0, compiled.stderr
    out = run(build)
    edges = [float(t) for t in re.findall(r"^edge (\S+)$", out, re.M)]
    assert edges[:7] == [2.0, 12.0, 22.0, 32.0, 42.0, 52.0, 62.0]

    # the write at 32 ns and the idle cycle at 42 ns leave dout alone, and word 7 was never written
    changes = [(float(t), data) for t, data in re.findall(r"^dout (\S+) (\S+)$", out, re.M)]
    assert changes == [(pytest.approx(edge + ACCESS_NS, abs=1e-4), data)
                       for edge, data in zip(READ_EDGES_NS, ("1234", "abcd", "xxxx"))]


# setup and hold windows

@pytest.mark.parametrize("offset_ps, expected", [(-100, "xxxx"), (-300, "2222"), (50, "xxxx"), (200, "1111")])
def test_address_moving_near_a_read_edge(window, offset_ps, expected):
    out = run(window, "+test=read", f"+offset_ps={offset_ps}")
    assert float(re.search(r"^moved (\S+)$", out, re.M)[1]) == pytest.approx(32 + offset_ps / 1000, abs=1e-4)
    assert re.search(r"^read (\S+)$", out, re.M)[1] == expected


@pytest.mark.parametrize("offset_ps, expected", [(-100, "xxxx"), (-300, "2222"), (50, "xxxx"), (200, "1111")])
def test_data_moving_near_a_write_edge(window, offset_ps, expected):
    out = run(window, "+test=write", f"+offset_ps={offset_ps}")
    assert float(re.search(r"^moved (\S+)$", out, re.M)[1]) == pytest.approx(32 + offset_ps / 1000, abs=1e-4)
    assert re.search(r"^read 5 (\S+)$", out, re.M)[1] == expected


@pytest.mark.parametrize("test", ["unknown_all", "unknown_bit"])
def test_write_to_an_unknown_address_spoils_every_word(window, test):
    out = run(window, f"+test={test}")
    assert dict(re.findall(r"^read (\d+) (\S+)$", out, re.M)) == {"2": "xxxx", "9": "xxxx"}


# the model bench's own testbench

def test_model_bench_reads_one_access(tmp_path):
    compiled, build = compile_bench(tmp_path, ROOT / "benches" / "model" / "tb_model_read.sv")
    assert compiled.returncode == 0, compiled.stderr
    assert re.search(r"^access_ns = (\S+)$", run(build), re.M)[1] == f"{ACCESS_NS:.4f}"


def test_missing_include_fails_to_compile(tmp_path):
    compiled, build = compile_bench(tmp_path, ROOT / "benches" / "model" / "tb_model_read.sv", include=None)
    assert compiled.returncode != 0
    assert "sram16x16_timing.svh" in compiled.stdout + compiled.stderr
    assert not build.exists()


# write time and shortest cycle

def cycle_run(tmp_path, period_ns):
    compiled, build = compile_bench(tmp_path, CASES / "model" / "tb_cycle.sv")
    assert compiled.returncode == 0, compiled.stderr
    return run(build, f"+period={period_ns}")


def test_word_is_stored_one_write_time_after_the_edge(tmp_path):
    out = cycle_run(tmp_path, 10.0)
    assert re.search(r"^before (\S+)$", out, re.M)[1] == "xxxx"
    assert re.search(r"^after (\S+)$", out, re.M)[1] == "1234"
    assert re.search(r"^end (\S+)$", out, re.M)[1] == "1234"
    assert "shorter than" not in out


@pytest.mark.parametrize("period_ns", [4.0, 1.0])
def test_cycle_shorter_than_the_sequence_is_reported_and_spoils_the_access(tmp_path, period_ns):
    out = cycle_run(tmp_path, period_ns)
    report = re.search(r"^sram16x16: cycle of (\S+) ns at (\S+) is shorter than (\S+) ns$", out, re.M)
    assert report is not None, out
    assert float(report[1]) == pytest.approx(period_ns) and float(report[3]) == pytest.approx(4.25)
    assert re.search(r"^end (\S+)$", out, re.M)[1] == "xxxx"


def test_cycle_just_longer_than_the_sequence_passes(tmp_path):
    out = cycle_run(tmp_path, 4.5)
    assert "shorter than" not in out
    assert re.search(r"^end (\S+)$", out, re.M)[1] == "1234"
