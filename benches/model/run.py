#!/usr/bin/env python3
"""Model bench: block simulations give the model's delays, which are checked against the whole
macro read on transistors, with the array extracted, at the same corner."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
TIMING = ROOT / "model" / "timing"
WORDS = 16
BITS = 16
READ_WORD = 5
READ_DATA = 0xA5A5
sys.path.insert(0, str(ROOT / "scripts"))
from gen_benches import HOLD_SWITCHES, hold_switch  # noqa: E402
from macro_pattern import read_start  # noqa: E402
sys.path.insert(0, str(BENCH))
import registers  # noqa: E402

START_WORDS = read_start()
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def stored(word: int) -> int:
    """The macro bench's start state, with the word that the block decks read in its place."""
    if word == READ_WORD:
        return READ_DATA
    return START_WORDS[word]


def storage(prefix: str) -> str:
    """Both storage nodes of every cell at their rails and its access nodes at vss through the
    operating point, held by switches that open 1 ps into the transient."""
    lines = list(HOLD_SWITCHES)
    for word in range(WORDS):
        for bit in range(BITS):
            value = (stored(word) >> bit) & 1
            cell = f"{prefix}xr{word}c{bit}"
            lines += [hold_switch(f"{cell}_q", "vdd" if value else "0"),
                      hold_switch(f"{cell}_qb", "0" if value else "vdd"),
                      hold_switch(f"{cell}_a0", "0"), hold_switch(f"{cell}_a1", "0")]
    return "\n".join(lines) + "\n"


def loads() -> str:
    lines = []
    for bit in range(BITS):
        lines.append(f"xload{bit} dout{bit} 0 0 vdd vdd load{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"cload{bit} dout{bit} 0 5f")
    return "\n".join(lines) + "\n"


def columns() -> str:
    """The 16 columns on the array's bitlines, each latch holding the complement of the word read."""
    lines = []
    for bit in range(BITS):
        lines.append(f"xcol{bit} rbl{bit} pc_b wpulse din sen dout{bit} wz{bit} wo{bit} vdd 0 column_io")
        value = (READ_DATA >> bit) & 1
        lines.append(hold_switch(f"xcol{bit}.latch", "0" if value else "vdd"))
        lines.append(hold_switch(f"rbl{bit}", "vdd"))
    return "\n".join(lines) + "\n" + loads()


def simulate(folder: Path, deck: str) -> dict[str, float]:
    shutil.copy(BENCH / deck, folder / deck)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if code != 0:
        sys.exit(f"model: ngspice failed on {deck} (exit {code}), see {log}")
    return figures


def need(figures: dict[str, float], name: str, deck: str) -> float:
    if name not in figures:
        sys.exit(f"model: {deck} printed no {name}")
    return figures[name]


def block_includes(folder: Path) -> None:
    """The files that every block deck includes: signoff's header and cells, and the kit's cells."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        if Path(os.environ[variable]).resolve() != (folder / name).resolve():
            shutil.copy(os.environ[variable], folder / name)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / "kit_cells.spice").write_text(f".include {kit}\n")


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    block_includes(folder)
    (folder / "top.spice").write_text(f".include {ROOT / 'spice/sram16x16.spice'}\n")
    (folder / "storage.spice").write_text(storage("xarr."))
    # the output latches start at 0, because the solver can leave one near mid-supply
    latches = "".join(hold_switch(f"xdut.xcol{bit}.latch", "0") + "\n" for bit in range(BITS))
    (folder / "storage_macro.spice").write_text(storage("xdut.xarr.") + latches)
    (folder / "columns.spice").write_text(columns())
    (folder / "loads.spice").write_text(loads())

    # the decks share no results, so the block simulations, each stage loaded by the next (the
    # decoder, the array with its replica column and the columns share one deck), run side by
    # side, one ngspice thread each; the whole macro on transistors, which also gives the write
    # and the shortest cycle, runs after them, so that only one deck with the extracted array
    # holds memory at a time (both at once took the sign-off's peak to 21.5 GB of 23)
    with ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(registers.clock_to_q, folder)] + [pool.submit(simulate, folder, deck)
                                                              for deck in ("start.sp", "read.sp")]
    clock_to_q, started, read = (run.result() for run in runs)
    macro = simulate(folder, "macro_read.sp")
    # the window at the pins is the input window bench's, which make model-timing takes into the
    # corner's timing before this bench runs
    setup, hold = registers.model_window(TIMING / corner / "sram16x16_timing.svh")
    start = need(started, "start_ns", "start.sp")
    wordline = need(read, "wordline_ns", "read.sp")
    replica = need(read, "replica_ns", "read.sp")
    output = need(read, "output_ns", "read.sp")
    transistor_access = need(macro, "transistor_access_ns", "macro_read.sp")
    write = need(macro, "write_ns", "macro_read.sp")
    cycle = need(macro, "cycle_ns", "macro_read.sp")

    # the model's include for this corner
    timing = folder / "timing" / corner
    timing.mkdir(parents=True, exist_ok=True)
    (timing / "sram16x16_timing.svh").write_text(
        f"// written by benches/model/run.py from block simulations at {corner} (make model-timing), do not edit\n"
        f"localparam real CLOCK_TO_Q_NS = {clock_to_q:.3f};\n"
        f"localparam real START_NS = {start:.3f};\n"
        f"localparam real WORDLINE_NS = {wordline:.3f};\n"
        f"localparam real REPLICA_NS = {replica:.3f};\n"
        f"localparam real OUTPUT_NS = {output:.3f};\n"
        f"localparam real SETUP_NS = {setup:.3f};\n"
        f"localparam real HOLD_NS = {hold:.3f};\n"
        f"localparam real WRITE_NS = {write:.3f};\n"
        f"localparam real CYCLE_NS = {cycle:.3f};\n")

    # the model in Icarus, reading the same two words as the transistors
    build = folder / "model_read.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(timing), "-o", str(build),
                               str(ROOT / "model/sram16x16.sv"), str(BENCH / "tb_model_read.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"model: iverilog failed\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    print(ran.stdout, end="")
    model_figures = {m.group(1): float(m.group(2))
                     for m in (FIGURE.match(line.strip()) for line in ran.stdout.splitlines()) if m}
    if ran.returncode != 0 or "access_ns" not in model_figures:
        sys.exit("model: the model's read bench failed or printed no access_ns")
    model_access = model_figures["access_ns"]

    print(f"clock_to_q_ns = {clock_to_q:.4f}")
    print(f"start_ns = {start:.4f}")
    print(f"wordline_ns = {wordline:.4f}")
    print(f"replica_ns = {replica:.4f}")
    print(f"output_ns = {output:.4f}")
    print(f"setup_ns = {setup:.4f}")
    print(f"hold_ns = {hold:.4f}")
    print(f"write_ns = {write:.4f}")
    print(f"cycle_ns = {cycle:.4f}")
    print(f"transistor_access_ns = {transistor_access:.4f}")
    print(f"access_error_pct = {abs(model_access - transistor_access) / transistor_access * 100:.2f}")


if __name__ == "__main__":
    main()
