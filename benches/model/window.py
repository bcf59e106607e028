#!/usr/bin/env python3
"""Input window bench: the setup and hold that the input registers need at the macro's pins, for
every input pattern of the window search (registers.py on registers.sp, each pin on its own
buffer), against the SETUP_NS and HOLD_NS of the model's timing for the run's corner
(model/timing/CORNER), which make model-timing takes from this bench."""

import math
import os
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path.insert(0, str(BENCH))
import registers  # noqa: E402
from run import block_includes  # noqa: E402


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    block_includes(folder)
    timing = ROOT / "model/timing" / corner / "sram16x16_timing.svh"
    model_setup_ns, model_hold_ns = registers.model_window(timing)
    figures = registers.search(folder)
    setup, hold = registers.window(figures)
    # every case's need, each to be held by the model's window
    for case in registers.CASES:
        print(f"{case.name}_ps = {figures[f'{case.name}_ps']:.1f}")
    print(f"setup_ps = {setup:.1f}")
    print(f"hold_ps = {hold:.1f}")
    print(f"model_setup_ps = {model_setup_ns * 1000:.1f}")
    print(f"model_hold_ps = {model_hold_ns * 1000:.1f}")
    # the model's window must hold the registers' window at the pins
    print(f"setup_slack_ps = {model_setup_ns * 1000 - setup:.1f}")
    print(f"hold_slack_ps = {model_hold_ns * 1000 - hold:.1f}")
    # the corner's timing with this window, rounded out to the picosecond on the side that
    # captures, for make model-timing to take before the model bench
    (folder / "sram16x16_timing.svh").write_text(
        registers.with_window(timing.read_text(), math.ceil(setup) / 1000, math.ceil(hold) / 1000))


if __name__ == "__main__":
    main()
