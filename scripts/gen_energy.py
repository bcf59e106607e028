#!/usr/bin/env python3
"""Type out the energy bench, with the macro's supply split by block, and the power-up bench."""

import argparse
from pathlib import Path

from gen_benches import BITS, MASK, PERIOD_NS, WORDS, drivers, edge_ns, macro, storage_ic

ROOT = Path(__file__).resolve().parents[1]
MACRO_NETLIST = ROOT / "spice" / "sram16x16.spice"

# supply name of each block of the macro, in the order of the split macro's supply pins
BLOCK_SUPPLIES = {
    "input_regs": "regs",
    "control": "control",
    "row_decoder": "decoder",
    "sram_array": "array",
    "column_io": "columns",
}

ENERGY_WORD = 5
ENERGY_FOLDER = "energy"


def split_macro_file() -> str:
    out = ["* the macro of spice/sram16x16.spice with one supply pin a block",
           "* written by scripts/gen_energy.py, do not edit"]
    return "\n".join(out + split_macro()) + "\n"


def stored_words_file() -> str:
    """Every word at 1 but the read one in the array xones, and every word at 0 in xzeros."""
    out = ["* stored words of the energy bench", "* written by scripts/gen_energy.py, do not edit"]
    for w in range(WORDS):
        out.extend(storage_ic(w, 0 if w == ENERGY_WORD else MASK, "xones"))
        out.extend(storage_ic(w, 0, "xzeros"))
    return "\n".join(out) + "\n"


def split_macro() -> list[str]:
    """The macro's netlist with one supply pin a block."""
    lines = MACRO_NETLIST.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt sram16x16 "))
    end = lines.index(".ends sram16x16")
    ports = lines[start].split()[2:]
    if ports[-2:] != ["vdd", "vss"]:
        raise SystemExit("sram16x16 must end its ports with vdd vss")
    supplies = [f"vdd_{name}" for name in BLOCK_SUPPLIES.values()]
    out = [" ".join([".subckt sram16x16_split"] + ports[:-2] + supplies + ["vss"])]
    for line in lines[start + 1:end]:
        fields = line.split()
        if "vdd" in fields:
            # every instance that takes vdd must be one of the known blocks, so that no
            # current escapes the split
            if not line.startswith("x") or fields[-3:-1] != ["vdd", "vss"] or fields[-1] not in BLOCK_SUPPLIES:
                raise SystemExit(f"no block supply for: {line}")
            fields[-3] = f"vdd_{BLOCK_SUPPLIES[fields[-1]]}"
            line = " ".join(fields)
        out.append(line)
    out.append(".ends sram16x16_split")
    return out


def split_instance(instance: str, suffix: str) -> list[str]:
    """One split macro with its dout loads, each block on its own source."""
    supplies = " ".join(f"vdd_{name}{suffix}" for name in BLOCK_SUPPLIES.values())
    out = macro(instance, supplies, suffix)
    out[0] = out[0].rsplit(" ", 1)[0] + " sram16x16_split"
    return out


def energy_deck() -> str:
    """Steady reads of an all-zero word, with the rest of the array at 1 and at 0, then two
    writes that flip every bit of that word and flip it back."""
    seq = [("idle", 0, 0)] * 2 + [("read", ENERGY_WORD, 0)] * 6
    first, last = 5, 7
    write_first = len(seq)
    seq += [("write", ENERGY_WORD, MASK), ("write", ENERGY_WORD, 0), ("idle", 0, 0)]
    write_last = write_first + 2
    rests = ("ones", "zeros")
    blocks = list(BLOCK_SUPPLIES.values())
    out = []
    out.append("energy: energy per read of an all-zero word, every read bitline discharging, and per write")
    out.append("* of a word whose every bit flips")
    out.append("* written by scripts/gen_energy.py, do not edit")
    out.append("")
    out.append(f".include $ROOT/benches/{ENERGY_FOLDER}/split_macro.spice")
    out.append("")
    out.append("vsup vdd 0 {vdd}")
    for rest in rests:
        for block in blocks:
            out.append(f"vsup_{block}_{rest} vdd_{block}_{rest} 0 {{vdd}}")
    out.append("")
    out.extend(drivers(seq))
    out.append("")
    out.append("* the rest of the array at 1, and at 0")
    for rest in rests:
        out.extend(split_instance(f"x{rest}", f"_{rest}"))
    out.append("")
    out.append(f".include $ROOT/benches/{ENERGY_FOLDER}/stored_words.spice")
    out.append("")
    out.append(".csparam vdd_v={vdd}")
    out.append("")
    out.append(".control")
    out.append("option num_threads=1 klu")
    saves = ["v(clk)"]
    for rest in rests:
        saves += [f"i(vsup_{block}_{rest})" for block in blocks]
        saves += [f"v(dout0_{rest})", f"v(x{rest}.sen)", f"v(x{rest}.rwl{ENERGY_WORD})"]
        saves += [f"v(x{rest}.rbl{b})" for b in range(BITS)]
    out.append("save " + " ".join(saves))
    out.append(f"tran 100p {edge_ns(len(seq)):.1f}n uic")
    t0 = edge_ns(first) - 1.0
    t1 = edge_ns(last) - 1.0
    reads = last - first
    w0 = edge_ns(write_first) - 1.0
    w1 = edge_ns(write_last) - 1.0
    writes = write_last - write_first
    out.append("let half = vdd_v/2")
    out.append('set half = "$&half"')
    out.append(f"let win = (time gt {t0:.3f}e-9) * (time lt {t1:.3f}e-9)")
    out.append(f"meas tran t_clk when v(clk)=$half rise=1 from={t0:.3f}n")
    for rest in rests:
        out.append("")
        out.append(f"* rest of the array at {'1' if rest == 'ones' else '0'}")
        out.append("* own names in each half, because a failed measure keeps an old value")
        for block in blocks:
            out.append(f"meas tran charge_{block}_{rest} integ i(vsup_{block}_{rest}) from={t0:.3f}n to={t1:.3f}n")
        out.append(f"meas tran dout_{rest} find v(dout0_{rest}) at={t1:.3f}n")
        out.append(f"meas tran t_sen_{rest} when v(x{rest}.sen)=$half fall=1 from={t0:.3f}n")
        out.append(f"meas tran t_wl_{rest} when v(x{rest}.rwl{ENERGY_WORD})=$half fall=1 from={t0:.3f}n")
        out.append("* each figure starts failed, so a measure that ngspice could not make leaves it so")
        for name in ["read_pj"] + [f"read_pj_{block}" for block in blocks] + ["rbl_min_v", "sen_fall_ns", "wl_fall_ns"]:
            out.append(f"let {name} = 1e3")
        for block in blocks:
            out.append(f"let read_pj_{block} = -charge_{block}_{rest}*vdd_v/{reads}*1e12")
        out.append("* a read that did not return 0 is not a read of an all-zero word")
        total = " + ".join(f"read_pj_{block}" for block in blocks)
        out.append(f"let read_pj = {total} + 1e3*(dout_{rest} gt vdd_v/2)")
        out.append("let lowest = vdd_v")
        out.append("foreach b " + " ".join(str(b) for b in range(BITS)))
        out.append(f"  let rbl = vecmin(v(x{rest}.rbl$b) + 10*(1 - win))")
        out.append("  let lowest = lowest + (rbl - lowest)*(rbl lt lowest)")
        out.append("end")
        out.append("let rbl_min_v = lowest")
        out.append(f"let sen_fall_ns = (t_sen_{rest} - t_clk)*1e9")
        out.append(f"let wl_fall_ns = (t_wl_{rest} - t_clk)*1e9")
        out.append("print read_pj " + " ".join(f"read_pj_{block}" for block in blocks)
                   + " rbl_min_v sen_fall_ns wl_fall_ns")
        out.append("* the two writes, each flipping every bit of the word; no limit, printed for the datasheet")
        for block in blocks:
            out.append(f"meas tran wcharge_{block}_{rest} integ i(vsup_{block}_{rest}) from={w0:.3f}n to={w1:.3f}n")
        for name in ["write_pj"] + [f"write_pj_{block}" for block in blocks]:
            out.append(f"let {name} = 1e3")
        for block in blocks:
            out.append(f"let write_pj_{block} = -wcharge_{block}_{rest}*vdd_v/{writes}*1e12")
        out.append("let write_pj = " + " + ".join(f"write_pj_{block}" for block in blocks))
        out.append("print write_pj " + " ".join(f"write_pj_{block}" for block in blocks))
    out.append(".endc")
    out.append("")
    out.append(".end")
    return "\n".join(out) + "\n"


POWER_UP_RAMP_NS = 1000.0
POWER_UP_IDLE = 101
POWER_UP_WORD = 9
POWER_UP_DATA = 0x3CA5


def power_up_deck() -> str:
    """Supply ramp from 0 V with the clock stopped low, then the first write and read."""
    seq = [("idle", 0, 0)] * POWER_UP_IDLE
    seq += [("write", POWER_UP_WORD, POWER_UP_DATA), ("read", POWER_UP_WORD, POWER_UP_DATA)]
    first_edge = edge_ns(POWER_UP_IDLE)
    stop = edge_ns(len(seq))
    points = ["0 0"]
    for k in range(POWER_UP_IDLE, len(seq)):
        rise = edge_ns(k) - 0.05
        points += [f"{rise:.3f}n 0", f"{rise + 0.1:.3f}n {{vdd}}",
                   f"{rise + PERIOD_NS / 2:.3f}n {{vdd}}", f"{rise + PERIOD_NS / 2 + 0.1:.3f}n 0"]
    clock = "pwl(" + " ".join(points) + ")"
    lines = [f"xdut.{line}{k}" for k in range(WORDS) for line in ("rwl", "wwl", "wz", "wo")]
    idle_low = ["rwl_en", "wwl_en", "wpulse", "sen", "pc_b"]

    out = []
    out.append("power_up: supply ramp from 0 V with the clock stopped low, then the first write and read")
    out.append("* written by scripts/gen_energy.py, do not edit")
    out.append("")
    out.append(".include $ROOT/spice/sram16x16.spice")
    out.append("")
    out.append("* the bench's drivers and loads ramp with the macro")
    out.append(f"vsup vdd 0 pwl(0 0 {POWER_UP_RAMP_NS:.0f}n {{vdd}})")
    out.append("")
    out.extend(drivers(seq, clock))
    out.append("")
    out.extend(macro("xdut", "vdd"))
    out.append("")
    out.append(".csparam vdd_v={vdd}")
    out.append("")
    out.append(".control")
    out.append("option num_threads=1 klu")
    out.append("save v(clk) " + " ".join(f"v({node})" for node in lines)
               + " " + " ".join(f"v(xdut.{node})" for node in idle_low)
               + " " + " ".join(f"v(dout{b})" for b in range(BITS)))
    out.append("* every node starts at 0 V, as at power-up, so there is no operating point")
    out.append(f"tran 1n {stop:.1f}n uic")
    out.append("let low_band = 0.1*vdd_v")
    out.append("let high_band = 0.9*vdd_v")
    out.append("")
    out.append("* every check line takes one off its count's start value, so a line that ngspice could")
    out.append("* not evaluate is left standing as a failure")
    out.append("")
    out.append("* row and column lines through the ramp up to the first edge")
    out.append(f"let before = time lt {first_edge - 0.1:.3f}e-9")
    out.append(f"let risen = {len(lines)}")
    out.append("let row_line_peak_v = 0")
    out.append("foreach k " + " ".join(str(k) for k in range(WORDS)))
    out.append("  foreach line rwl wwl wz wo")
    out.append("    let peak = vecmax(v(xdut.{$line}{$k}) * before)")
    out.append("    let risen = risen - 1 + (peak gt low_band)")
    out.append("    let row_line_peak_v = row_line_peak_v + (peak - row_line_peak_v)*(peak gt row_line_peak_v)")
    out.append("  end")
    out.append("end")
    out.append("let no_row_line_rise = 0")
    out.append("let no_row_line_rise = risen eq 0")
    out.append("")
    out.append("* control idle once the supply is up: precharge on, every enable and the write pulse low")
    out.append(f"let settled = (time gt {POWER_UP_RAMP_NS:.3f}e-9) * before")
    out.append(f"let busy = {len(idle_low) + 1}")
    out.append("let busy = busy - 1 + (vecmax(settled) lt 1)")
    for node in idle_low:
        out.append(f"let busy = busy - 1 + (vecmax(v(xdut.{node}) * settled) gt low_band)")
    out.append("let idle_at_start = 0")
    out.append("let idle_at_start = busy eq 0")
    out.append("")
    read_end = edge_ns(len(seq)) - 1.0
    out.append(f"* dout of the read within 10% of its rail at the end of the cycle, word {POWER_UP_WORD:d}"
               f" data {POWER_UP_DATA:04x}")
    for b in range(BITS):
        out.append(f"meas tran dout{b}_end find v(dout{b}) at={read_end:.3f}n")
    out.append(f"let power_up_errors = {BITS}")
    for b in range(BITS):
        if (POWER_UP_DATA >> b) & 1:
            out.append(f"let power_up_errors = power_up_errors - 1 + (dout{b}_end lt high_band)")
        else:
            out.append(f"let power_up_errors = power_up_errors - 1 + (dout{b}_end gt low_band)")
    out.append("print no_row_line_rise idle_at_start power_up_errors row_line_peak_v")
    out.append(".endc")
    out.append("")
    out.append(".end")
    return "\n".join(out) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="benches")
    args = parser.parse_args()
    folder = Path(args.folder)
    (folder / "energy.sp").write_text(energy_deck())
    (folder / ENERGY_FOLDER).mkdir(exist_ok=True)
    (folder / ENERGY_FOLDER / "split_macro.spice").write_text(split_macro_file())
    (folder / ENERGY_FOLDER / "stored_words.spice").write_text(stored_words_file())
    (folder / "power_up.sp").write_text(power_up_deck())


if __name__ == "__main__":
    main()
