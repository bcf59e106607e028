#!/usr/bin/env python3
"""Type out benches/write_mismatch.sp: one word written twice running through the macro's
registers, control and decoder path into four columns of cells, then read back."""

import argparse
from pathlib import Path

import gen_benches as gb
from gen_array import REPLICA_PORTS

WORD = 9
COLUMNS = 4
FOLDER = "write_mismatch"

# stored before the first write, then the two words written; in the second write the columns
# hold 0 over a fresh 0, 0 over a fresh 1, 1 over a fresh 0 and 1 over a fresh 1
START = (1, 0, 1, 0)
FIRST = (0, 1, 0, 1)
SECOND = (0, 0, 1, 1)

# the other 15 cells of each column
REST = (1, 0, 0, 1)

SEQUENCE = [("write", WORD, FIRST), ("write", WORD, SECOND), ("read", WORD, SECOND)]
STOP_NS = gb.edge_ns(len(SEQUENCE) - 1) + 5.0

WAVES = "write_waves.txt"

# wiring of the new array's lines, in fF
ROW_WIRE_FF = {"rwl": 30.0, "wwl": 30.0}
COLUMN_WIRE_FF = {"wz": 14.0, "wo": 14.0, "rbl": 13.5}
REPLICA_WIRE_FF = 20.8

# estimated wire of the lines that cross the macro, as in its top netlist
MACRO_WIRE_FF = {"wpulse": 10.0, "sen": 10.0, "pc_b": 10.0, "rwl_en": 8.0, "wwl_en": 8.0}

# gate widths in um that one column_io puts on each control line
COLUMN_GATE_UM = {"wpulse": 6.0, "sen": 3.42, "pc_b": 1.0}

# gates of the din clock gate on the clock lines, in um
CLOCK_GATE_UM = {"clk": 8.0, "ck": 1.26, "ckb": 0.84}


def data_sources() -> list[str]:
    out = []
    for c in range(COLUMNS):
        bits = [data[c] if kind == "write" else 0 for kind, _, data in SEQUENCE]
        out.append(f"vdin{c} din{c}_src 0 {gb.pwl(bits)}")
        out.append(f"xbdin{c} din{c}_src 0 0 vdd vdd din{c} sky130_fd_sc_hd__buf_2")
    return out


def registers() -> list[str]:
    out = ["* the macro's registers for ce, we, the address and the four data bits, and its clock"]
    out.append("* buffer; the din flops sit on the main clock, and the din clock gate stands as load")
    out.append("xclkbuf clk ck ckb vdd 0 regs_clock")
    flops = [("ce", "ce"), ("we", "we")] + [(f"a{b}", f"addr{b}") for b in range(4)]
    flops += [(f"d{c}", f"din{c}") for c in range(COLUMNS)]
    for name, pin in flops:
        out.append(f"xff{name} {pin} ck ckb {name}_q vdd 0 regs_dff")
    for line, width in CLOCK_GATE_UM.items():
        out.append(f"c{line}_gate {line} 0 {width * gb.GATE_FF_PER_UM:.1f}f")
    return out


def decoder_path() -> list[str]:
    """Both predecoders and the written word's row, with the other rows' nand inputs and
    enable gates as loads."""
    lo, hi = WORD % 4, WORD // 4
    out = ["* decoder path of the written word; the other rows' lines stay at vss, as their drivers"]
    out.append("* hold them")
    out.append("xplo a0_q a1_q plo0 plo1 plo2 plo3 vdd 0 rdec_pre")
    out.append("xphi a2_q a3_q phi0 phi1 phi2 phi3 vdd 0 rdec_pre")
    out.append(f"xrow plo{lo} phi{hi} rwl_en wwl_en rwl wwl vdd 0 rdec_row")
    for k in range(4):
        for bank, chosen in (("plo", lo), ("phi", hi)):
            others = 4 - (k == chosen)
            out.append(f"c{bank}{k} {bank}{k} 0 {others * gb.ROW_NAND_UM * gb.GATE_FF_PER_UM:.1f}f")
    for line in ("rwl_en", "wwl_en"):
        load = MACRO_WIRE_FF[line] + (gb.WORDS - 1) * gb.ROW_ENABLE_UM * gb.GATE_FF_PER_UM
        out.append(f"c{line} {line} 0 {load:.1f}f")
    return out


def column_periphery() -> list[str]:
    out = ["* column periphery and the next stage on dout"]
    for c in range(COLUMNS):
        out.append(f"xcol{c} rbl{c} pc_b wpulse d{c}_q sen dout{c} wz{c} wo{c} vdd 0 column_io")
        out.append(f"xload{c} dout{c} 0 0 vdd vdd load{c} sky130_fd_sc_hd__buf_2")
        out.append(f"cload{c} dout{c} 0 5f")
    return out


def loads() -> list[str]:
    left_out = gb.BITS - COLUMNS
    out = ["* the row's gates in the columns left out, as devices so that their charge follows the"]
    out.append("* channel; one device each, since a load needs no mismatch of its own")
    out.append(f"xrwl_gates 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w={left_out * 0.84:.2f} l=0.15 "
               f"ad={left_out * 0.12:.2f} as={left_out * 0.12:.2f} pd={left_out * 1.13:.2f} ps={left_out * 1.13:.2f}")
    out.append(f"xwwl_gates 0 wwl 0 0 sky130_fd_pr__nfet_01v8_lvt w={left_out * 2} l=0.5 "
               f"ad={left_out * 0.28:.2f} as={left_out * 0.29:.2f} pd={left_out * 2.56:.2f} ps={left_out * 2.58:.2f}")
    out.append("")
    out.append("* wires of the array")
    for line, load in ROW_WIRE_FF.items():
        out.append(f"c{line} {line} 0 {load}f")
    for c in range(COLUMNS):
        for line, load in COLUMN_WIRE_FF.items():
            out.append(f"c{line}{c} {line}{c} 0 {load}f")
    out.append(f"crrbl rrbl 0 {REPLICA_WIRE_FF}f")
    out.append("")
    out.append("* the columns left out on the control lines, and the lines' wire")
    for line, width in COLUMN_GATE_UM.items():
        load = MACRO_WIRE_FF[line] + left_out * width * gb.GATE_FF_PER_UM
        out.append(f"c{line} {line} 0 {load:.1f}f")
    return out


def columns() -> str:
    out = ["* columns with cells and the replica read column of the write_mismatch bench",
           "* written by scripts/gen_write_mismatch.py, do not edit"]
    for c in range(COLUMNS):
        for r in range(gb.WORDS):
            rows = "rwl wwl" if r == WORD else "0 0"
            out.append(f"xr{r}c{c} {rows} wz{c} wo{c} rbl{c} vdd 0 sram_cell")
    out.append("* replica read column")
    for r in range(gb.WORDS):
        for p in range(REPLICA_PORTS):
            line = "rwl" if r == WORD else "0"
            out.append(f"xr{r}p{p} {line} rrbl vdd 0 sram_replica")
    return "\n".join(out) + "\n"


def stored(r: int, c: int) -> int:
    return START[c] if r == WORD else REST[c]


def stored_words() -> str:
    out = ["* stored words of the write_mismatch bench, held through the operating point",
           "* written by scripts/gen_write_mismatch.py, do not edit"] + gb.HOLD_SWITCHES
    for c in range(COLUMNS):
        for r in range(gb.WORDS):
            out.append(gb.hold_switch(f"xr{r}c{c}.{'q' if stored(r, c) else 'qb'}", "vdd"))
    return "\n".join(out) + "\n"


def initial_state() -> list[str]:
    out = ["* stored words: a switch holds each high node at vdd through the operating point, where"]
    out.append("* its on pfet keeps it, and the floating low and the access nodes settle to their")
    out.append("* leakage-held levels")
    out.append(f".include $ROOT/benches/{FOLDER}/stored_words.spice")
    out.append("* sequencer idle and the write replica holding its 0, as in the macro bench; with nodesets")
    out.append("* alone the solver can settle a nor latch with both nodes near mid-supply")
    out.extend(gb.sequencer_idle())
    out.append("* the output latches start at 0")
    out.extend(gb.hold_switch(f"xcol{c}.latch", "0") for c in range(COLUMNS))
    return out


def wave_nets() -> list[str]:
    """The nets that scripts/check_write_mismatch.py reads, and no others."""
    nets = ["vdd", "wwl", "xctl.xrep.q"]
    nets += [f"{line}{c}" for c in range(COLUMNS) for line in ("wz", "wo")
             if any(data[c] == (line == "wo") for kind, _, data in SEQUENCE if kind == "write")]
    nets += [f"dout{c}" for c in range(COLUMNS)]
    nets += [f"xr{r}c{c}.{node}" for c in range(COLUMNS) for r in range(gb.WORDS) for node in ("q", "qb")]
    return nets


def deck() -> str:
    out = []
    out.append("write_mismatch: one word written twice running over fresh values and read back, four columns")
    out.append("* written by scripts/gen_write_mismatch.py, do not edit")
    out.append(f"* scripts/check_write_mismatch.py takes the bench's figures from {WAVES}")
    out.append("")
    out.append("vsup vdd 0 {vdd}")
    out.append("")
    out.extend(gb.drivers([(kind, word, 0) for kind, word, _ in SEQUENCE], data=False))
    out.extend(data_sources())
    out.append("")
    out.extend(registers())
    out.append("")
    out.append("xctl clk ce_q we_q rrbl pc_b rwl_en wwl_en wpulse sen vdd 0 control")
    out.append("")
    out.extend(decoder_path())
    out.append("")
    out.extend(column_periphery())
    out.append("")
    out.append("* columns with cells, and the replica read column")
    out.append(f".include $ROOT/benches/{FOLDER}/columns.spice")
    out.append("")
    out.extend(loads())
    out.append("")
    out.extend(initial_state())
    out.append("")
    out.append(".control")
    out.append("* the floating lows settle in the operating point, so gmin stays low, and a point that")
    out.append("* fails ends the run rather than falling back to a transient")
    out.append("option num_threads=1 klu gmin=1e-15 itl1=200 gminsteps=20 srcsteps=20")
    out.append("optran 1 1 1 0 10u 0")
    out.append("save " + " ".join(f"v({net})" for net in wave_nets()))
    out.append(f"tran 20p {STOP_NS:.1f}n")
    out.append("")
    out.append("* one time column, named columns, and every value to 18 digits")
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
