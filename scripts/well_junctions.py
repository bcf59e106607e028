#!/usr/bin/env python3
"""Add each foot well's junction to the substrate to the array's extracted netlist, which Magic
does not extract as a device. The area and perimeter are those of the cell's own netlist, so the
extracted array matches the schematic that the macro's benches simulate."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
JUNCTION = "sky130_fd_pr__model__parasitic__diode_pd2nw"


def junction_size(cell: Path) -> tuple[str, str]:
    for line in cell.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == JUNCTION:
            if fields[1:3] != ["vss", "a0"]:
                raise SystemExit(f"{cell}: the well junction must sit from vss to a0: {line}")
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if set(values) != {"area", "perim"}:
                raise SystemExit(f"{cell}: the well junction needs area and perim alone: {line}")
            return values["area"], values["perim"]
    raise SystemExit(f"{cell}: no {JUNCTION}")


def with_junctions(text: str, area: str, perim: str) -> str:
    nodes = sorted(set(re.findall(r"\b(xr\d+c\d+)_a0\b", text)), key=lambda n: [int(k) for k in re.findall(r"\d+", n)])
    if len(nodes) == 0:
        raise SystemExit("no access node xr*c*_a0 in the extracted netlist")
    lines = text.splitlines()
    end = next((i for i in range(len(lines) - 1, -1, -1) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SystemExit("the extracted netlist has no .ends")
    added = [f"xwell_{node[1:]} vss {node}_a0 {JUNCTION} area={area} perim={perim}" for node in nodes]
    return "\n".join(lines[:end] + ["* foot well junctions, added by scripts/well_junctions.py"] + added + lines[end:]) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", default=str(ROOT / "spice" / "sram_cell.spice"))
    args = parser.parse_args()
    area, perim = junction_size(Path(args.cell))
    text = with_junctions(Path(args.extracted).read_text(), area, perim)
    Path(args.output).write_text(text)
    print(f"{args.output}: {text.count(JUNCTION)} well junctions", file=sys.stderr)


if __name__ == "__main__":
    main()
