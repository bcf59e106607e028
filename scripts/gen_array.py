#!/usr/bin/env python3
"""Type out spice/sram_array.spice: 16 rows by 16 columns of sram_cell and the replica read
column at the far end of the rows."""

import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16
REPLICA_PORTS = 2


def netlist() -> str:
    ports = (
        [f"rwl{r}" for r in range(ROWS)]
        + [f"wwl{r}" for r in range(ROWS)]
        + [f"wz{c}" for c in range(COLUMNS)]
        + [f"wo{c}" for c in range(COLUMNS)]
        + [f"rbl{c}" for c in range(COLUMNS)]
        + ["rrbl", "vdd", "vss"]
    )
    lines = [
        "* sram_array: 16 by 16 sram_cell and the replica read column, written by scripts/gen_array.py,",
        "* do not edit",
        "",
        ".subckt sram_array " + " ".join(ports),
    ]
    for r in range(ROWS):
        lines.append("")
        lines.append(f"* row {r}")
        for c in range(COLUMNS):
            lines.append(f"xr{r}c{c} rwl{r} wwl{r} wz{c} wo{c} rbl{c} vdd vss sram_cell")
        for p in range(REPLICA_PORTS):
            lines.append(f"xr{r}p{p} rwl{r} rrbl vdd vss sram_replica")
    lines.append("")
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="spice/sram_array.spice")
    args = parser.parse_args()
    Path(args.output).write_text(netlist())


if __name__ == "__main__":
    main()
