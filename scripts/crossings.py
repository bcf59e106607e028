#!/usr/bin/env python3
"""Run each block's unit bench at the crossings of the process, supply and temperature ranges."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESCAP = "$PDK_ROOT/sky130A/libs.tech/combined/rescap"

# name: (process, vdd, temp, passives)
CROSSINGS = {
    "ss_0c_1v98": ("ss", 1.98, 0, "typical"),
    "ff_70c_1v62": ("ff", 1.62, 70, "typical"),
    "ff_hot_high_passives": ("ff", 1.98, 70, "high"),
    "ss_cold_low_passives": ("ss", 1.62, 0, "low"),
}

# each bench and the printed figures that say whether the block worked
BENCHES = {
    "control": ["order_ok"],
    "column_io": ["dout_hold_ok"],
    "input_regs": ["errors"],
    "row_decoder": ["glitch_mv"],
}

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(text: str, process: str, vdd: float, temp: int, passives: str) -> str:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}"
    text, found = re.subn(r"^\.lib\s+\S+\s+\w+\s*$", lib, text, count=1, flags=re.M)
    if not found:
        raise ValueError("no .lib line")
    if passives != "typical":
        rescap = RESCAP.replace("$PDK_ROOT", pdk)
        extra = "".join(f"\n.include {rescap}/res_{passives}__cap_{passives}{tail}.spice" for tail in ("", "__lin"))
        text = text.replace(lib, lib + extra, 1)
    text, found_temp = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp}", text, count=1, flags=re.M)
    text, found_vdd = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text, count=1, flags=re.M)
    if not (found_temp and found_vdd):
        raise ValueError("no .temp or .param vdd line")
    return text


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/crossings")
    args = parser.parse_args()
    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)
    failed = 0
    for bench, keys in BENCHES.items():
        source = (ROOT / "benches" / "unit" / f"{bench}.sp").read_text()
        for name, (process, vdd, temp, passives) in CROSSINGS.items():
            path = folder / f"{bench}_{name}.sp"
            path.write_text(deck(source, process, vdd, temp, passives))
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}_{name}.log").write_text(run.stdout + run.stderr)
            figures = dict(FIGURE.findall(run.stdout))
            shown = " ".join(f"{k}={figures.get(k, 'missing')}" for k in keys)
            error = run.returncode != 0 or any(k not in figures for k in keys)
            failed += error
            print(f"{bench:12s} {name:22s} {'error' if error else 'ran':6s} {shown}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
