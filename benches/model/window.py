#!/usr/bin/env python3
"""Input window bench: the setup and hold that the input registers need at the macro's pins, for
every input pattern of the window search (registers.py on registers.sp, each pin on its own
buffer), against the SETUP_NS and HOLD_NS of the model's timing for the run's corner
(model/timing/CORNER)."""

import os
import re
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path.insert(0, str(BENCH))
import registers  # noqa: E402
from run import block_includes  # noqa: E402


def model_window(timing: Path) -> tuple[float, float]:
    """SETUP_NS and HOLD_NS of one corner's timing include, each given exactly once."""
    if not timing.is_file():
        sys.exit(f"input_window: {timing} is missing")
    text = timing.read_text()
    values = []
    for name in ("SETUP_NS", "HOLD_NS"):
        found = re.findall(rf"localparam\s+real\s+{name}\s*=\s*([-+0-9.eE]+)\s*;", text)
        if len(found) != 1:
            sys.exit(f"input_window: {timing} gives {name} {len(found)} times")
        values.append(float(found[0]))
    return values[0], values[1]


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    block_includes(folder)
    model_setup_ns, model_hold_ns = model_window(ROOT / "model/timing" / corner / "sram16x16_timing.svh")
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


if __name__ == "__main__":
    main()
