#!/usr/bin/env python3
"""Type out benches/write_mismatch.sp: one word written twice running through the macro's
registers, control and decoder path into three columns, then read back."""

import argparse
from pathlib import Path

import gen_benches as gb
from gen_array import REPLICA_PORTS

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
    out = ["* columns with cells and the replica read column of the write_mismatch bench",
           "* written by scripts/gen_write_mismatch.py, do not edit"]
    for c in range(COLUMNS):
        for r in range(gb.WORDS):
            lines = "wl wz wo" if r == WORD else "0 0 0"
            out.append(f"xr{r}c{c} {lines} bl{c} rbl{c} vdd 0 sram_cell")
    out.append("* replica read column")
    for r in range(gb.WORDS):
        for p in range(REPLICA_PORTS):
            line = "wl" if r == WORD else "0"
            out.append(f"xr{r}p{p} {line} rrbl vdd 0 sram_replica")
    return "\n".join(out) + "\n"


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


def value_at(node: str, instant: str) -> str:
    """A node's value at a time point, which is exactly one of the saved ones."""
    return f"(vecmax({node} * (time eq {instant})) + vecmin({node} * (time eq {instant})))"


def crossing(name: str, node: str, level: str, above: bool, window: str, last: bool,
             settled: str = "1") -> list[str]:
    """The first or last crossing of a level inside a window, interpolated between the two
    time points around it, into the vector name; 1 s if the window holds no crossing, or
    settled for a last crossing of a node that was never outside."""
    inside = f"({node} gt {level})" if above else f"({node} lt {level})"
    out = []
    if last:
        # last point outside the target side, then the one after it
        outside = f"(1 - {inside})"
        out.append(f"let t_a = vecmax(time * {outside} * {window})")
        out.append("let t_b = vecmin(time * (time gt t_a) + (time le t_a))")
        out.append(f"let found = (t_a gt 0) * (t_b lt 1)")
    else:
        # first point on the target side, and the one before it
        out.append(f"let t_b = vecmin(time * {inside} * {window} + (1 - {inside} * {window}))")
        out.append("let t_a = vecmax(time * (time lt t_b))")
        out.append("let found = t_b lt 1")
    out.append(f"let v_a = {value_at(node, 't_a')}")
    out.append(f"let v_b = {value_at(node, 't_b')}")
    out.append("let step = v_b - v_a")
    out.append("let step = step + 1e-30 * (step eq 0)")
    out.append(f"let {name} = (t_a + (t_b - t_a) * ({level} - v_a) / step) * found + (1 - found)")
    if last:
        out.append(f"let {name} = {name} + ({settled} - {name}) * (t_a eq 0)")
    return out


def storage(r: int, c: int, node: str) -> str:
    return f"xr{r}c{c}.{node}"


def checks(cell=storage) -> list[str]:
    """Control lines that turn the saved waveforms into write_errors, write_ns, qb_step2_mv and
    the handshake margins."""
    out = []
    out.append("let half = vdd_v/2")
    out.append('set half = "$&half"')
    out.append("let low = 0.1*vdd_v")
    out.append("let high = 0.9*vdd_v")
    out.append("let write_errors = CHECK_LINES")
    out.append("let write = 0")
    out.append("let writes_timed = 0")
    out.append("let qb_step2 = -1")
    out.append("let qb_seen = 0")
    for name in ("wo", "wz", "release"):
        out.append(f"let {name}_margin = 1")
    out.append("let margins_seen = 0")

    writes = 0
    for k, (kind, word, data) in enumerate(SEQUENCE):
        if kind == "idle":
            continue
        t0 = gb.edge_ns(k) - 1.0
        t1 = gb.edge_ns(k + 1) - 1.0 if k + 1 < len(SEQUENCE) else STOP_NS
        out.append("")
        out.append(f"* cycle {k}: {kind} " + "".join(str(bit) for bit in data))
        out.append(f"let win = (time gt {t0:.3f}e-9) * (time lt {t1:.3f}e-9)")
        out.append(f"let tail = (time gt {t1 - 0.4:.3f}e-9) * (time lt {t1:.3f}e-9)")
        out.append("let write_errors = write_errors + (vecmax(tail) lt 1)")
        if kind == "read":
            for c in range(COLUMNS):
                node = f"v(dout{c})"
                if data[c]:
                    out.append(f"let write_errors = write_errors + (vecmin({node} + 10*(1 - tail)) lt high)")
                else:
                    out.append(f"let write_errors = write_errors + (vecmax({node} * tail) gt low)")
            continue

        writes += 1
        out.append("* stored word at the end of the cycle; a low left outside its band is a slow write,")
        out.append("* which write_ns reports, and only a node on the wrong side is an error")
        for c in range(COLUMNS):
            q, qb = f"v({cell(word, c, 'q')})", f"v({cell(word, c, 'qb')})"
            high_node, low_node = (q, qb) if data[c] else (qb, q)
            out.append(f"let write_errors = write_errors + (vecmin({high_node} - {low_node} + 10*(1 - tail)) lt $half)")
        cells = [(f"v({cell(word, c, 'q')})", data[c]) for c in range(COLUMNS)]
        cells += [(f"v({cell(word, c, 'qb')})", 1 - data[c]) for c in range(COLUMNS)]

        out.append("* wl rise to the last storage node in its band")
        out.extend(crossing("t_wl", "v(wl)", "$half", True, "win", last=False))
        out.append("let t_last = t_wl")
        for node, target in cells:
            out.extend(crossing("t_bit", node, "high" if target else "low", bool(target), "win", last=True,
                                settled="0"))
            out.append("let t_last = t_last + (t_bit - t_last) * (t_bit gt t_last)")
        out.append("let timed = t_wl lt 1")
        out.append("let writes_timed = writes_timed + timed")
        out.append("let write = write + (t_last - t_wl - write) * timed * ((t_last - t_wl) gt write)")

        out.append("* qb of the columns writing 1 at the first time point after wz passes half")
        out.extend(crossing("t_wz", "v(wz)", "$half", True, "win", last=False))
        out.append("let t_at = vecmin(time * (time ge t_wz) + (time lt t_wz))")
        for c in range(COLUMNS):
            if data[c]:
                node = f"v({cell(word, c, 'qb')})"
                out.append(f"let qb_now = {value_at(node, 't_at')}")
                out.append("let qb_step2 = qb_step2 + (qb_now - qb_step2) * (qb_now gt qb_step2)")
        out.append("let qb_seen = qb_seen + (t_wz lt 1)")

        out.append("* handshakes at 10% and 90% of vdd")
        # after wl rises, since at ss_cold wr_step is still rising from the last write as the window opens
        out.extend(crossing("t_swap", "v(wr_step)", "$half", False, "(win * (time gt t_wl))", last=False))
        out.append("let after_swap = win * (time gt t_swap)")
        out.extend(crossing("t_wo_low", "v(wo)", "low", False, "win", last=True))
        out.extend(crossing("t_wz_up", "v(wz)", "low", True, "win", last=False))
        out.extend(crossing("t_wz_low", "v(wz)", "low", False, "win", last=True))
        out.append("let after_wz = win * (time gt t_wz_up)")
        out.append("let t_rise = 1")
        out.append("let t_swung = 0")
        out.append("let t_park = 1")
        for c in range(COLUMNS):
            node = f"v(bl{c})"
            if data[c]:
                out.extend(crossing("t_bit", node, "low", True, "after_swap", last=False))
                out.append("let t_rise = t_rise + (t_bit - t_rise) * (t_bit lt t_rise)")
                out.extend(crossing("t_bit", node, "high", True, "after_swap", last=False))
                out.append("let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)")
                out.extend(crossing("t_bit", node, "high", False, "after_wz", last=False))
                out.append("let t_park = t_park + (t_bit - t_park) * (t_bit lt t_park)")
            else:
                out.extend(crossing("t_bit", node, "low", False, "after_swap", last=False))
                out.append("let t_swung = t_swung + (t_bit - t_swung) * (t_bit gt t_swung)")
        out.append("let found = (t_swap lt 1) * (t_rise lt 1) * (t_swung lt 1) * (t_wz_up lt 1) * (t_park lt 1)")
        out.append("let found = found * (t_wo_low lt 1) * (t_wz_low lt 1)")
        out.append("let margins_seen = margins_seen + found")
        for name, value in (("wo", "t_rise - t_wo_low"), ("wz", "t_wz_up - t_swung"),
                            ("release", "t_park - t_wz_low")):
            out.append(f"let gap = {value}")
            out.append(f"let {name}_margin = {name}_margin + (gap - {name}_margin) * (gap lt {name}_margin)")
        out.append("* the three parts of this write")
        out.append("let step1_ns = (t_wo_low - t_wl)*1e9")
        out.append("let swap_ns = (t_wz_up - t_wo_low)*1e9")
        out.append("let step2_ns = (t_last - t_wz_up)*1e9")
        out.append("print step1_ns swap_ns step2_ns")

    out.append("")
    out.append("* rest of the columns still hold their words")
    out.append(f"let tail = time gt {STOP_NS - 0.4:.3f}e-9")
    rows = [r for r in range(gb.WORDS) if r != WORD]
    for c in range(COLUMNS):
        q, qb = f"v({cell('{$r}', c, 'q')})", f"v({cell('{$r}', c, 'qb')})"
        high_node, low_node = (q, qb) if REST[c] else (qb, q)
        out.append("foreach r " + " ".join(str(r) for r in rows))
        out.append(f"  let write_errors = write_errors + (vecmin({high_node} - {low_node} + 10*(1 - tail)) lt $half)")
        out.append("end")

    out.append("")
    out.append("* every figure stays failed unless each write was timed and each event found")
    out.append(f"let write_ns = write*1e9 + 1e3*(writes_timed lt {writes})")
    out.append(f"let qb_step2_mv = qb_step2*1e3 + 1e4*(qb_seen lt {writes})")
    for name in ("wo", "wz", "release"):
        out.append(f"let {name}_margin_ps = {name}_margin*1e12 - 1e5*(margins_seen lt {writes})")
    out.append("print write_errors write_ns qb_step2_mv wo_margin_ps wz_margin_ps release_margin_ps")

    # a check line in a loop counts once for each pass
    lines = 0
    for i, line in enumerate(out):
        if line.lstrip().startswith("let write_errors = write_errors + "):
            out[i] = line.replace("write_errors + ", "write_errors - 1 + ", 1)
            lines += len(out[i - 1].split()) - 2 if line.startswith(" ") else 1
    out[out.index("let write_errors = CHECK_LINES")] = f"let write_errors = {lines}"
    return out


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
    out.append(".csparam vdd_v={vdd}")
    out.append("")
    out.append(".control")
    out.append("option num_threads=1 klu")
    saves = ["v(wl)", "v(wz)", "v(wo)", "v(wr_step)"]
    saves += [f"v(bl{c}) v(dout{c})" for c in range(COLUMNS)]
    saves += [f"v(xr{r}c{c}.q) v(xr{r}c{c}.qb)" for c in range(COLUMNS) for r in range(gb.WORDS)]
    out.append("save " + " ".join(saves))
    out.append(f"tran 50p {STOP_NS:.1f}n uic")
    out.append("")
    out.extend(checks())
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
