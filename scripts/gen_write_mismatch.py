#!/usr/bin/env python3
"""Type out benches/write_mismatch.sp: one word written twice running through the macro's
registers, control and decoder path into three columns, then read back."""

import argparse
from pathlib import Path

import gen_benches as gb

WORD = 9
COLUMNS = 3
FOLDER = "write_mismatch"

# stored before the first write, then the two words written; the second write covers
# 0 over a fresh 0, 0 over a fresh 1 and 1 over a fresh 0
START = (1, 0, 1)
FIRST = (0, 1, 0)
SECOND = (0, 0, 1)

# the other 15 cells of each column
REST = (1, 0, 1)

SEQUENCE = [("write", WORD, FIRST), ("write", WORD, SECOND), ("read", WORD, SECOND)]
STOP_NS = gb.edge_ns(len(SEQUENCE) - 1) + 5.0

WAVES = "write_waves.txt"


def data_sources() -> list[str]:
    out = []
    for c in range(COLUMNS):
        bits = [data[c] if kind == "write" else 0 for kind, _, data in SEQUENCE]
        out.append(f"vdin{c} din{c}_src 0 {gb.pwl(bits)}")
        out.append(f"xbdin{c} din{c}_src 0 0 vdd vdd din{c} sky130_fd_sc_hd__buf_2")
    return out


def netlist() -> list[str]:
    out = []
    out.append("* the macro's registers for ce, we, the address and the three data bits, and its")
    out.append("* clock buffer; the other 13 din flops sit on the gated din clock, whose gate's latch")
    out.append("* stands as clock load")
    out.append("xclkbuf clk ck ckb vdd 0 regs_clock")
    flops = [("ce", "ce"), ("we", "we")] + [(f"a{b}", f"addr{b}") for b in range(4)]
    flops += [(f"d{c}", f"din{c}") for c in range(COLUMNS)]
    for name, pin in flops:
        out.append(f"xff{name} {pin} ck ckb {name}_q vdd 0 regs_dff")
    out.append(f"cck ck 0 {gb.CLOCK_GATE_CK_UM * gb.GATE_FF_PER_UM:.1f}f")
    out.append(f"cckb ckb 0 {gb.CLOCK_GATE_CKB_UM * gb.GATE_FF_PER_UM:.1f}f")
    out.append("xctl clk ce_q we_q rrbl pc_b park wl_en wz_en wo_en wr_step wr_en sen vdd 0 control")
    out.append("")

    out.append("* decoder path of the written word; the other rows' nand inputs and enable gates")
    out.append("* stand as loads, and their lines are held at vss as their drivers hold them")
    out.extend(gb.decoder_path(WORD))
    out.append("")

    out.append("* column periphery")
    for c in range(COLUMNS):
        out.append(f"xcol{c} bl{c} rbl{c} pc_b park wr_step wr_en d{c}_q sen dout{c} vdd 0 column_io")
        out.append(f"xload{c} dout{c} 0 0 vdd vdd load{c} sky130_fd_sc_hd__buf_2")
        out.append(f"cload{c} dout{c} 0 5f")
    out.append("")

    out.append("* columns with cells, and the replica read column")
    out.append(f".include $ROOT/benches/{FOLDER}/columns.spice")
    out.append("crrbl rrbl 0 10f")
    out.append("")

    out.append("* the other columns as loads, and the wires of the array and macro")
    left_out = gb.BITS - COLUMNS
    for line, load in gb.CELL_LOAD_FF.items():
        out.append(f"c{line} {line} 0 {left_out * load + 7.0:.1f}f")
    for c in range(COLUMNS):
        out.append(f"cbl{c} bl{c} 0 6f")
        out.append(f"crbl{c} rbl{c} 0 6f")
    for line, load in gb.COLUMN_IO_LOAD_FF.items():
        out.append(f"c{line} {line} 0 {left_out * load + 10.0:.1f}f")
    return out


def columns() -> str:
    return gb.cell_columns("write_mismatch", "scripts/gen_write_mismatch.py", COLUMNS, WORD)


def stored_words() -> str:
    out = ["* stored words of the write_mismatch bench at power-up",
           "* written by scripts/gen_write_mismatch.py, do not edit"]
    for c in range(COLUMNS):
        for r in range(gb.WORDS):
            cell = f"xr{r}c{c}"
            value = stored(r, c)
            out.append(f".ic v({cell}.q)={{{value}*vdd}} v({cell}.qb)={{{1 - value}*vdd}} v({cell}.a)=0")
    return "\n".join(out) + "\n"


def stored(r: int, c: int) -> int:
    return START[c] if r == WORD else REST[c]


def initial_state() -> list[str]:
    out = ["* stored words at power-up; the run starts from these with uic, so no operating point"]
    out.append("* is solved and none can fall back to a transient one")
    out.append(f".include $ROOT/benches/{FOLDER}/stored_words.spice")
    out.append("* sequencer idle")
    for latch in ("read_run", "write_run", "wo_risen", "wz_risen"):
        out.append(f".ic v(xctl.{latch})=0 v(xctl.{latch}_b)={{vdd}}")
    return out


def wave_saves() -> list[str]:
    """The save line of the nets that scripts/check_write_mismatch.py reads, and no others."""
    saves = ["v(vdd)", "v(wl)", "v(wz)", "v(wo)", "v(wr_step)"]
    saves += [f"v(bl{c}) v(dout{c})" for c in range(COLUMNS)]
    saves += [f"v(xr{r}c{c}.q) v(xr{r}c{c}.qb)" for c in range(COLUMNS) for r in range(gb.WORDS)]
    return ["save " + " ".join(saves)]


def deck() -> str:
    out = []
    out.append("write_mismatch: one word written twice running and read back, three columns")
    out.append("* written by scripts/gen_write_mismatch.py, do not edit")
    out.append("")
    out.append("vsup vdd 0 {vdd}")
    out.append("")
    out.extend(gb.drivers([(kind, word, 0) for kind, word, _ in SEQUENCE], data=False))
    out.extend(data_sources())
    out.append("")
    out.extend(netlist())
    out.append("")
    out.extend(initial_state())
    out.append("")
    out.append(".control")
    out.append("option num_threads=1 klu")
    out.extend(wave_saves())
    out.append(f"tran 50p {STOP_NS:.1f}n uic")
    out.append("")
    out.append("* one time column, named columns, and every value to 18 digits, so that it reads back")
    out.append("* exactly as ngspice held it")
    out.append("set wr_singlescale")
    out.append("set wr_vecnames")
    out.append("set numdgt=17")
    out.append(f"wrdata {WAVES} all")
    out.append(".endc")
    out.append("")
    out.append(".end")
    return "\n".join(out) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="benches/write_mismatch.sp")
    args = parser.parse_args()
    output = Path(args.output)
    output.write_text(deck())
    (output.parent / FOLDER).mkdir(exist_ok=True)
    (output.parent / FOLDER / "columns.spice").write_text(columns())
    (output.parent / FOLDER / "stored_words.spice").write_text(stored_words())


if __name__ == "__main__":
    main()
