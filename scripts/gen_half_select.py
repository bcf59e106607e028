#!/usr/bin/env python3
"""Type out benches/half_select.sp: two columns of 16 cells with their periphery, trains of
writes to one row, then a read of every other row; one column starts from the settled hold
state and the other with its lows lifted."""

import argparse
from pathlib import Path

from gen_array import REPLICA_PORTS
from macro_pattern import BITS, PERIOD_NS, WORDS, edge_ns

WRITTEN_ROW = 0
# 50 writes in all, because every cycle costs about 1 s of the bench's run; the lows of
# nominal cells at fs, 0 C and 1.98 V settle within 20 writes of alternating data
TRAINS = (
    ("alternating", [k % 2 for k in range(30)]),
    ("zeros", [0] * 10),
    ("ones", [1] * 10),
)

# stored value of every other row, 1 in odd rows
VICTIMS = {r: r % 2 for r in range(WORDS) if r != WRITTEN_ROW}
WRITTEN_START = 1

# each case is a column of its own: the lows as the hold state settles them, and lifted
CASES = (("settled", 0.0), ("lifted", 0.2))

# the latch decides up to this long before sen's 50% fall, so each margin is the worse of the
# two ends of that window
CAPTURE_WINDOW_NS = 0.25

TRIP_RAMP_NS = 2.0

# bench timing after each clock edge, ns
WRITE_START_NS = 0.5
WRITE_PULSE_NS = 1.2
WWL_TAIL_NS = 0.1
PRECHARGE_OFF_NS = 0.3
READ_START_NS = 0.5
READ_WINDOW_NS = 1.0
SENSE_FALL_NS = 0.9
SENSE_PULSE_NS = 0.3

# wiring and the columns left out, in fF unless named in um
COLUMN_WIRE_FF = {"wz": 14.0, "wo": 14.0, "rbl": 13.5}
ROW_WIRE_FF = 30.0
# gates of one cell on each row line: mra on rwl, mr0 and mr1 on wwl
RWL_GATE_UM = 0.84
WWL_GATE_UM = 2.0
# gates of one column_io on the lines from the control
COLUMN_IO_GATE_UM = {"wpulse": 6.0, "sen": 3.42, "pc_b": 1.0}
GATE_FF_PER_UM = 1.3
CONTROL_WIRE_FF = {"wpulse": 10.0, "sen": 10.0, "pc_b": 10.0, "rwl_en": 8.0, "wwl_en": 8.0}

def sequence():
    """(kind, row, data) a clock cycle: every train written to one row, then each other row read."""
    seq = [("write", WRITTEN_ROW, bit) for _, bits in TRAINS for bit in bits]
    seq += [("read", r, VICTIMS[r]) for r in sorted(VICTIMS)]
    return seq


def train_ends():
    """Cycle index of the last write of each train, and the data that it leaves."""
    ends, k = [], -1
    for _, bits in TRAINS:
        k += len(bits)
        ends.append((k, bits[-1]))
    return ends


def ramp_start_ns():
    return edge_ns(len(sequence())) + 1.0


def stop_ns():
    return ramp_start_ns() + 2 * TRIP_RAMP_NS


def levels_wave(seq, active, lead_ns=0.0) -> str:
    """The complement of a line that holds 1 through each cycle where active holds, switching
    lead before the clock edge with 50 ps edges, for a kit inverter to drive."""
    levels = [int(active(kind, row, bit)) for kind, row, bit in seq] + [0]
    points = [f"0 {{{1 - levels[0]}*vdd}}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = edge_ns(k) - lead_ns
            points += [f"{t:.2f}n {{{1 - levels[k - 1]}*vdd}}", f"{t + 0.05:.2f}n {{{1 - levels[k]}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def pulses_wave(seq, active, start_ns, width_ns) -> str:
    """The complement of a line that is high from start to start plus width after the edge of
    each cycle where active holds, with 50 ps edges, for a kit inverter to drive."""
    points = ["0 {vdd}"]
    for k, (kind, row, bit) in enumerate(seq):
        if active(kind, row, bit):
            t = edge_ns(k) + start_ns
            points += [f"{t:.2f}n {{vdd}}", f"{t + 0.05:.2f}n 0", f"{t + width_ns:.2f}n 0",
                       f"{t + width_ns + 0.05:.2f}n {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def inputs(seq):
    """Registered data, predecoded row selects and the control's timing lines, each source the
    complement of its line and driven through a kit inverter."""
    writes = lambda kind, row, bit: kind == "write"
    reads = lambda kind, row, bit: kind == "read"
    out = ["* predecoded row selects switch at each clock edge, and the data with the previous"]
    out.append("* write's wwl_en fall, which saves the solver one burst of short steps a write")
    data_lead = PERIOD_NS - (WRITE_START_NS + WRITE_PULSE_NS + WWL_TAIL_NS)
    lines = [("d_q", levels_wave(seq, lambda kind, row, bit: kind == "write" and bit, data_lead), "inv_2")]
    for bank, part in (("plo", lambda row: row % 4), ("phi", lambda row: row // 4)):
        for k in range(4):
            lines.append((f"{bank}{k}", levels_wave(seq, lambda kind, row, bit: part(row) == k), "inv_2"))
    for name, wave, gate in lines:
        out.append(f"v{name} {name}_n 0 {wave}")
        out.append(f"xi{name} {name}_n 0 0 vdd vdd {name} sky130_fd_sc_hd__{gate}")
    out.append("")
    out.append("* wpulse as long as the control's first cut made it at fs_hot; wwl_en rises with it and")
    out.append("* falls just after it, because its later fall in the macro bears only on the written row")
    lines = [
        ("wpulse", pulses_wave(seq, writes, WRITE_START_NS, WRITE_PULSE_NS), "inv_4"),
        ("wwl_en", pulses_wave(seq, writes, WRITE_START_NS, WRITE_PULSE_NS + WWL_TAIL_NS), "inv_4"),
        ("rwl_en", pulses_wave(seq, reads, READ_START_NS, READ_WINDOW_NS), "inv_4"),
        ("sen", pulses_wave(seq, reads, READ_START_NS + SENSE_FALL_NS - SENSE_PULSE_NS, SENSE_PULSE_NS), "inv_4"),
        ("pc_b", pulses_wave(seq, reads, PRECHARGE_OFF_NS, READ_START_NS + READ_WINDOW_NS + 0.2 - PRECHARGE_OFF_NS),
         "inv_2"),
    ]
    for name, wave, gate in lines:
        out.append(f"v{name} {name}_n 0 {wave}")
        out.append(f"xi{name} {name}_n 0 0 vdd vdd {name} sky130_fd_sc_hd__{gate}")
    return out


def stored(r):
    return VICTIMS.get(r, WRITTEN_START)


def cell(r, c):
    return f"xr{r}c{c}"


def hold_state():
    """Each high node held at vdd through the transient's operating point, and in the lifted
    column each low at its parameter; the nodesets serve the plain operating point that finds
    the settled lows first. The access nodes settle without one: each nodeset costs ngspice a
    pass over every node at each iteration of the operating point."""
    out = []
    lifted = len(CASES) - 1
    out.append(".param " + " ".join(f"low{r}=0" for r in sorted(VICTIMS)))
    for c in range(len(CASES)):
        for r in range(WORDS):
            high, low = ("q", "qb") if stored(r) else ("qb", "q")
            name = cell(r, c)
            out.append(f".nodeset v({name}.{high})={{vdd}} v({name}.{low})=0")
            if c == lifted and r in VICTIMS:
                out.append(f".ic v({name}.{high})={{vdd}} v({name}.{low})={{low{r}}}")
            else:
                out.append(f".ic v({name}.{high})={{vdd}}")
        out.append(f".ic v(xcol{c}.latch)=0")
        out.append(f".nodeset v(xcol{c}.latch)=0")
    return out


def checks(c, node=lambda r, c, name: f"{cell(r, c)}.{name}", sense=lambda c: f"xcol{c}.sense"):
    """Control lines that take one column's extremes, reads and end state, and print its
    figures; each measure's name carries the column, so that a failed one cannot leave
    another column's value."""
    seq = sequence()
    writes_end = edge_ns(sum(len(bits) for _, bits in TRAINS))
    ramp0 = ramp_start_ns()
    out = []

    out.append("* extremes of every other row through the trains")
    for r in sorted(VICTIMS):
        q, qb = f"v({node(r, c, 'q')})", f"v({node(r, c, 'qb')})"
        if VICTIMS[r]:
            out.append(f"meas tran q_min{r}c{c} min {q} from=0 to={writes_end:.1f}n")
            out.append(f"meas tran qb_max{r}c{c} max {qb} from=0 to={writes_end:.1f}n")
            out.append(f"let split{r}c{c} = {q} - {qb}")
            out.append(f"meas tran split_min{r}c{c} min split{r}c{c} from=0 to={writes_end:.1f}n")
        else:
            out.append(f"meas tran q_max{r}c{c} max {q} from=0 to={writes_end:.1f}n")

    out.append("* the written row at the end of each train")
    for k, bit in train_ends():
        t = edge_ns(k + 1) - 0.5
        for name in ("q", "qb"):
            out.append(f"meas tran w{name}{k}c{c} find v({node(WRITTEN_ROW, c, name)}) at={t:.1f}n")

    out.append("* each read: rbl at both ends of the capture window, and dout at the end of the cycle")
    for k, (kind, r, bit) in enumerate(seq):
        if kind != "read":
            continue
        edge = edge_ns(k)
        out.append(f"meas tran t_sen{r}c{c} when v(sen)=$half fall=1 from={edge:.1f}n to={edge + PERIOD_NS:.1f}n")
        out.append(f"let t_early{r}c{c} = t_sen{r}c{c} - {CAPTURE_WINDOW_NS}e-9")
        out.append(f"meas tran rbl_late{r}c{c} find v(rbl{c}) at=t_sen{r}c{c}")
        out.append(f"meas tran rbl_early{r}c{c} find v(rbl{c}) at=t_early{r}c{c}")
        out.append(f"meas tran dout{r}c{c} find v(dout{c}) at={edge + PERIOD_NS - 0.5:.1f}n")

    out.append("* each storage pair after the reads")
    for r in sorted(VICTIMS):
        for name in ("q", "qb"):
            out.append(f"meas tran {name}_end{r}c{c} find v({node(r, c, name)}) at={ramp0 - 0.5:.1f}n")

    out.append("* sense trip from the forced ramp; the two directions cancel the inverter delay")
    out.append(f"meas tran t_up{c} when v({sense(c)})=$half fall=1 from={ramp0:.1f}n "
               f"to={ramp0 + TRIP_RAMP_NS:.1f}n")
    out.append(f"meas tran t_down{c} when v({sense(c)})=$half rise=1 from={ramp0 + TRIP_RAMP_NS:.1f}n "
               f"to={ramp0 + 2 * TRIP_RAMP_NS:.1f}n")
    out.append(f"meas tran trip_up{c} find v(force) at=t_up{c}")
    out.append(f"meas tran trip_down{c} find v(force) at=t_down{c}")
    out.append(f"let trip{c} = (trip_up{c} + trip_down{c})/2")

    out.append("* figures of the column")
    terms = []
    for k, bit in train_ends():
        terms.append(f"(wq{k}c{c} lt wqb{k}c{c})" if bit else f"(wq{k}c{c} gt wqb{k}c{c})")
    for r in sorted(VICTIMS):
        if VICTIMS[r]:
            terms.append(f"(q_end{r}c{c} lt qb_end{r}c{c}) + (dout{r}c{c} lt $half)")
        else:
            terms.append(f"(q_end{r}c{c} gt qb_end{r}c{c}) + (dout{r}c{c} gt $half)")
    terms.append("$lost")
    out.extend(tally("errors", terms, "sum", 1e3))
    ones = [r for r in sorted(VICTIMS) if VICTIMS[r]]
    zeros = [r for r in sorted(VICTIMS) if not VICTIMS[r]]
    margins = {r: f"(rbl_late{r}c{c} - trip{c})*1000" for r in ones}
    margins.update({r: f"(trip{c} - rbl_early{r}c{c})*1000" for r in zeros})
    out.extend(tally("margin_mv", [margins[r] for r in sorted(margins)], "min", -1e4))
    out.extend(tally("one_q_min_v", [f"q_min{r}c{c}" for r in ones], "min", -1.0))
    out.extend(tally("one_qb_max_v", [f"qb_max{r}c{c}" for r in ones], "max", 1e3))
    out.extend(tally("one_split_min_v", [f"split_min{r}c{c}" for r in ones], "min", -1e3))
    out.extend(tally("zero_q_max_v", [f"q_max{r}c{c}" for r in zeros], "max", 1e3))
    out.append(f"echo {CASES[c][0]} lows")
    out.append("print errors margin_mv one_q_min_v one_qb_max_v one_split_min_v zero_q_max_v")
    return out


def tally(figure, terms, kind, failed):
    """Control lines that fold terms into a figure by sum, min or max. A term whose measure
    failed is not counted, and the figure keeps its failed value unless every term was."""
    out = [f"let {figure} = {failed}", "let counted = 0"]
    out.append(f"let folded = {0 if kind == 'sum' else terms[0]}")
    for term in terms:
        if kind == "sum":
            out.append(f"let folded = folded + {term}")
        elif kind == "min":
            out.append(f"let folded = (folded + {term} - abs(folded - ({term})))/2")
        else:
            out.append(f"let folded = (folded + {term} + abs(folded - ({term})))/2")
        out.append(f"let counted = counted + (({term}) eq ({term}))")
    out.append(f"let {figure} = folded + ({failed} - folded)*(counted lt {len(terms)})")
    return out


def deck() -> str:
    seq = sequence()
    ramp0 = ramp_start_ns()
    columns = range(len(CASES))
    out = ["half_select: trains of writes to one row of two columns, then every other row read",
           "* written by scripts/gen_half_select.py, do not edit", ""]
    out.append("vsup vdd 0 {vdd}")
    out.append("")
    out.extend(inputs(seq))
    out.append("")
    out.append("* the decoder's rows, each with its rwl and wwl driver")
    for r in range(WORDS):
        out.append(f"xrow{r} plo{r % 4} phi{r // 4} rwl_en wwl_en rwl{r} wwl{r} vdd 0 rdec_row")
    out.append("")
    for c in columns:
        out.append(f"* column {c}, {CASES[c][0]} lows, and its periphery")
        for r in range(WORDS):
            out.append(f"{cell(r, c)} rwl{r} wwl{r} wz{c} wo{c} rbl{c} vdd 0 sram_cell")
        out.append(f"xcol{c} rbl{c} pc_b wpulse d_q sen dout{c} wz{c} wo{c} vdd 0 column_io")
        out.append(f"xload{c} dout{c} 0 0 vdd vdd load{c} sky130_fd_sc_hd__buf_2")
        out.append(f"cload{c} dout{c} 0 5f")
        for line, load in COLUMN_WIRE_FF.items():
            out.append(f"c{line}{c} {line}{c} 0 {load}f")
        out.append("")
    others = BITS - len(CASES)
    out.append(f"* the other {others} columns and the replica read ports: gates and wire on each row line")
    rwl_load = (others + REPLICA_PORTS) * RWL_GATE_UM * GATE_FF_PER_UM + ROW_WIRE_FF
    wwl_load = others * WWL_GATE_UM * GATE_FF_PER_UM + ROW_WIRE_FF
    for r in range(WORDS):
        out.append(f"crwl{r} rwl{r} 0 {rwl_load:.1f}f")
        out.append(f"cwwl{r} wwl{r} 0 {wwl_load:.1f}f")
    out.append("")
    out.append(f"* the other {others} columns' periphery and the wires on the control lines")
    for line, wire in CONTROL_WIRE_FF.items():
        gates = others * COLUMN_IO_GATE_UM.get(line, 0.0) * GATE_FF_PER_UM
        out.append(f"c{line} {line} 0 {wire + gates:.1f}f")
    out.append("")
    out.append("* trip ramp on each rbl, connected through 1e-3 ohm only after the reads")
    out.append(f"vforce force 0 pwl(0 0 {ramp0:.1f}n 0 {ramp0 + TRIP_RAMP_NS:.1f}n {{vdd}} "
               f"{ramp0 + 2 * TRIP_RAMP_NS:.1f}n 0)")
    for c in columns:
        out.append(f"rforce{c} force rbl{c} 1e12")
    out.append("")
    out.append("* hold state")
    out.extend(hold_state())
    out.append("")
    out.append(".csparam vdd_v={vdd}")
    out.append("")
    out.append(".control")
    out.append("* the sparse solver for the operating point, because under klu the nodesets can settle")
    out.append("* a cell with both nodes high; an operating point that fails ends the run")
    options = "option num_threads=1 gmin=1e-18 itl1=200 gminsteps=20 srcsteps=20"
    out.append(options)
    out.append("optran 1 1 1 0 10u 0")
    out.append("let half = vdd_v/2")
    out.append('set half = "$&half"')
    out.append("")
    lifted = len(CASES) - 1
    out.append("* settled lows of the lifted column from the plain operating point, which takes the")
    out.append("* nodesets and no .ic; a cell that it left without its stored value fails the run")
    out.append("op")
    out.append("let lost = 0")
    for c in columns:
        for r in range(WORDS):
            high = "q" if stored(r) else "qb"
            out.append(f"let lost = lost + (v({cell(r, c)}.{high}) lt 0.9*vdd_v)")
    out.append('set lost = "$&lost"')
    for r in sorted(VICTIMS):
        out.append(f"let start = v({cell(r, lifted)}.{'qb' if VICTIMS[r] else 'q'}) + {CASES[lifted][1]}")
        out.append(f"alterparam low{r} = $&start")
    out.append("reset")
    out.append("* reset restores the default gmin, which lifts the floating nodes")
    out.append("* the transient takes klu, whose operating point is safe here because .ic holds every")
    out.append("* high node, and a tighter reltol, because the default one puts the first dip of a")
    out.append("* stored 1 40 mV low")
    out.append(options + " klu reltol=3e-4")
    out.append("")
    out.append("* the trains and reads, then the trip ramp")
    saved = ["v(sen)", "v(force)"]
    for c in columns:
        saved += [f"v(rbl{c})", f"v(dout{c})", f"v(xcol{c}.sense)"]
        saved += [f"v({cell(r, c)}.{name})" for r in range(WORDS) for name in ("q", "qb")]
    out.append("save " + " ".join(saved))
    out.append(f"stop when time > {ramp0:.1f}n")
    out.append(f"tran 50p {stop_ns():.1f}n 0 1n")
    for c in columns:
        out.append(f"alter rforce{c} resistance = 1e-3")
    out.append("delete all")
    out.append("resume")
    out.append("")
    for c in columns:
        out.extend(checks(c))
        out.append("")
    out.append(".endc")
    out.append("")
    out.append(".end")
    return "\n".join(out) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="benches/half_select.sp")
    args = parser.parse_args()
    Path(args.output).write_text(deck())


if __name__ == "__main__":
    main()
