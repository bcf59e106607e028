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
# added to each side of the window that the model takes, ps: a pattern's boundary moves by up to
# about 2 ps with the runs before it (at ss_cold one search gave 113.3 ps of setup, another 115.1)
ALLOWANCE = 3.0
sys.path.insert(0, str(BENCH))
import registers  # noqa: E402
from run import block_includes  # noqa: E402


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    block_includes(folder)
    timing = ROOT / "model/timing" / corner / "sram16x16_timing.svh"
    model_setup_ns, model_hold_ns = registers.model_window(timing)
    # a late we into a write is tried with din0 changing back at the model's hold
    hold_ps = model_hold_ns * 1000
    late = registers.late_we_cases(hold_ps)
    late = registers.late_we_cases(hold_ps, registers.returning_offsets(folder, late))
    cases = registers.CASES + late
    # the model's window less the allowance is where the search expects the worst of each kind
    prior = {"setup": model_setup_ns * 1000 - ALLOWANCE, "hold": hold_ps - ALLOWANCE}
    figures = registers.search(folder, cases, prior)
    setup, hold = registers.window(figures, cases)
    # every case's need, each to be held by the model's window
    for case in cases:
        print(f"{case.name}_ps = {figures[f'{case.name}_ps']:.1f}")
    print(f"setup_ps = {setup:.1f}")
    print(f"hold_ps = {hold:.1f}")
    print(f"model_setup_ps = {model_setup_ns * 1000:.1f}")
    print(f"model_hold_ps = {model_hold_ns * 1000:.1f}")
    # the model's window must hold the registers' window at the pins
    print(f"setup_slack_ps = {model_setup_ns * 1000 - setup:.1f}")
    print(f"hold_slack_ps = {model_hold_ns * 1000 - hold:.1f}")
    # the corner's timing with this window, widened by ALLOWANCE and rounded out to the picosecond,
    # for make model-timing to take before the model bench; its setup holds a late we only with
    # din0 changing back at the model's hold or later, so make model-timing runs this bench again
    # while the hold written is shorter than the model's
    (folder / "sram16x16_timing.svh").write_text(registers.with_window(
        timing.read_text(), math.ceil(setup + ALLOWANCE) / 1000, math.ceil(hold + ALLOWANCE) / 1000))


def shorter_hold(written: Path, model: Path) -> bool:
    """Whether a timing include that this bench wrote gives a shorter hold than the model's timing
    that it ran against, so that its late-we cases ran with din0 changing back too late."""
    return registers.model_window(written)[1] < registers.model_window(model)[1]


if __name__ == "__main__":
    if sys.argv[1:2] == ["shorter-hold"]:
        # make model-timing: yes or no for WRITTEN MODEL
        print("yes" if shorter_hold(Path(sys.argv[2]), Path(sys.argv[3])) else "no")
    else:
        main()
