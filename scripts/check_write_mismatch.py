#!/usr/bin/env python3
"""Write errors, write time, qb at the start of step 2 and the handshake margins of the
write_mismatch bench, from the waveforms that its deck wrote with wrdata."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gen_benches as gb  # noqa: E402
from check_pattern import WaveError, column, nanoseconds, read_waves, supply  # noqa: E402
from gen_write_mismatch import COLUMNS, REST, SEQUENCE, STOP_NS, WORD  # noqa: E402

# vectors are lists of floats and every test counts as 0 or 1, as in ngspice's vector
# arithmetic, so that each figure rounds exactly as it did when the deck's own control lines
# computed it


def storage(r, c, node):
    return f"xr{r}c{c}.{node}"


def between(time, start, stop):
    return [float(start < t < stop) for t in time]


def after(time, instant, window=None):
    window = window or [1.0] * len(time)
    return [w * (t > instant) for t, w in zip(time, window)]


def value_at(time, values, instant):
    """The value at a time point, which is exactly one of the saved ones, or 0 if none is."""
    picked = [v * (t == instant) for t, v in zip(time, values)]
    return max(picked) + min(picked)


def interpolated(time, values, level, t_a, t_b, found):
    v_a = value_at(time, values, t_a)
    v_b = value_at(time, values, t_b)
    step = v_b - v_a
    step = step + 1e-30 * (step == 0)
    return (t_a + (t_b - t_a) * (level - v_a) / step) * found + (1 - found)


def first_crossing(time, values, level, above, window):
    """The first point inside the window on the far side of the level, interpolated back to
    the point before it; 1 s if there is none."""
    marks = [float(v > level if above else v < level) * w for v, w in zip(values, window)]
    t_b = min(t * m + (1 - m) for t, m in zip(time, marks))
    t_a = max(t * (t < t_b) for t in time)
    return interpolated(time, values, level, t_a, t_b, float(t_b < 1))


def last_crossing(time, values, level, above, window, settled=1.0):
    """The last point inside the window on the near side of the level, interpolated on to the
    point after it; 1 s if nothing follows it, settled if the node was never on the near side."""
    marks = [(1 - float(v > level if above else v < level)) * w for v, w in zip(values, window)]
    t_a = max(t * m for t, m in zip(time, marks))
    t_b = min(t * (t > t_a) + (t <= t_a) for t in time)
    found = float(t_a > 0) * float(t_b < 1)
    crossing = interpolated(time, values, level, t_a, t_b, found)
    return crossing + (settled - crossing) * (t_a == 0)


def later(kept, candidate):
    return kept + (candidate - kept) * (candidate > kept)


def earlier(kept, candidate):
    return kept + (candidate - kept) * (candidate < kept)


def lowest_in_tail(values, tail, offset=None):
    """Lowest value in the tail, with every point outside it raised by 10 V."""
    offset = offset or [0.0] * len(values)
    return min(v - o + 10 * (1 - w) for v, o, w in zip(values, offset, tail))


def figures(waves, vdd, cell=storage):
    """(name, value) in print order; the three parts of a write come once
    for each write."""
    time = column(waves, "time")

    def node(name):
        return column(waves, name)

    # half supply to six digits, as ngspice's $& substitution gave it to those control lines
    half = float(f"{vdd / 2:g}")
    low = 0.1 * vdd
    high = 0.9 * vdd
    out = []
    write_errors = 0
    write = 0.0
    writes_timed = 0
    qb_step2 = -1.0
    qb_seen = 0
    margin = {"wo": 1.0, "wz": 1.0, "release": 1.0}
    margins_seen = 0
    writes = 0

    for k, (kind, word, data) in enumerate(SEQUENCE):
        if kind == "idle":
            continue
        t0 = gb.edge_ns(k) - 1.0
        t1 = gb.edge_ns(k + 1) - 1.0 if k + 1 < len(SEQUENCE) else STOP_NS
        win = between(time, nanoseconds(t0), nanoseconds(t1))
        tail = between(time, nanoseconds(t1 - 0.4), nanoseconds(t1))
        write_errors += max(tail) < 1

        if kind == "read":
            for c in range(COLUMNS):
                dout = node(f"dout{c}")
                if data[c]:
                    write_errors += lowest_in_tail(dout, tail) < high
                else:
                    write_errors += max(v * w for v, w in zip(dout, tail)) > low
            continue

        # stored word at the end of the cycle; a low left outside its band is a slow write,
        # which write_ns reports, and only a node on the wrong side is an error
        writes += 1
        for c in range(COLUMNS):
            q, qb = node(cell(word, c, "q")), node(cell(word, c, "qb"))
            high_node, low_node = (q, qb) if data[c] else (qb, q)
            write_errors += lowest_in_tail(high_node, tail, low_node) < half

        # wl rise to the last storage node in its band
        t_wl = first_crossing(time, node("wl"), half, True, win)
        t_last = t_wl
        cells = [(cell(word, c, "q"), data[c]) for c in range(COLUMNS)]
        cells += [(cell(word, c, "qb"), 1 - data[c]) for c in range(COLUMNS)]
        for name, target in cells:
            t_bit = last_crossing(time, node(name), high if target else low, bool(target), win, settled=0.0)
            t_last = later(t_last, t_bit)
        timed = float(t_wl < 1)
        writes_timed += timed
        write = write + (t_last - t_wl - write) * timed * ((t_last - t_wl) > write)

        # qb of the columns writing 1 at the first time point after wz passes half
        t_wz = first_crossing(time, node("wz"), half, True, win)
        t_at = min(t * (t >= t_wz) + (t < t_wz) for t in time)
        for c in range(COLUMNS):
            if data[c]:
                qb_step2 = later(qb_step2, value_at(time, node(cell(word, c, "qb")), t_at))
        qb_seen += t_wz < 1

        # handshakes at 10% and 90% of vdd; wr_step is taken after wl rises, because at ss_cold
        # it is still rising from the last write as the window opens
        t_swap = first_crossing(time, node("wr_step"), half, False, after(time, t_wl, win))
        after_swap = after(time, t_swap, win)
        t_wo_low = last_crossing(time, node("wo"), low, False, win)
        t_wz_up = first_crossing(time, node("wz"), low, True, win)
        t_wz_low = last_crossing(time, node("wz"), low, False, win)
        after_wz = after(time, t_wz_up, win)
        t_rise, t_swung, t_park = 1.0, 0.0, 1.0
        for c in range(COLUMNS):
            bl = node(f"bl{c}")
            if data[c]:
                t_rise = earlier(t_rise, first_crossing(time, bl, low, True, after_swap))
                t_swung = later(t_swung, first_crossing(time, bl, high, True, after_swap))
                t_park = earlier(t_park, first_crossing(time, bl, high, False, after_wz))
            else:
                t_swung = later(t_swung, first_crossing(time, bl, low, False, after_swap))
        margins_seen += all(t < 1 for t in (t_swap, t_rise, t_swung, t_wz_up, t_park, t_wo_low, t_wz_low))
        for name, gap in (("wo", t_rise - t_wo_low), ("wz", t_wz_up - t_swung), ("release", t_park - t_wz_low)):
            margin[name] = earlier(margin[name], gap)

        # the three parts of this write
        out.append(("step1_ns", (t_wo_low - t_wl) * 1e9))
        out.append(("swap_ns", (t_wz_up - t_wo_low) * 1e9))
        out.append(("step2_ns", (t_last - t_wz_up) * 1e9))

    # rest of the columns still hold their words
    tail = after(time, nanoseconds(STOP_NS - 0.4))
    for c in range(COLUMNS):
        for r in range(gb.WORDS):
            if r == WORD:
                continue
            q, qb = node(cell(r, c, "q")), node(cell(r, c, "qb"))
            high_node, low_node = (q, qb) if REST[c] else (qb, q)
            write_errors += lowest_in_tail(high_node, tail, low_node) < half

    # every figure stays failed unless each write was timed and each event found
    out.append(("write_errors", write_errors))
    out.append(("write_ns", write * 1e9 + 1e3 * (writes_timed < writes)))
    out.append(("qb_step2_mv", qb_step2 * 1e3 + 1e4 * (qb_seen < writes)))
    for name in ("wo", "wz", "release"):
        out.append((f"{name}_margin_ps", margin[name] * 1e12 - 1e5 * (margins_seen < writes)))
    missing = [name for name, count in (("the wordline rise", writes_timed), ("the wz rise", qb_seen),
                                        ("a handshake edge", margins_seen)) if count < writes]
    return out, missing


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path)
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.waves)
        found, missing = figures(waves, supply(waves))
    except WaveError as error:
        print(f"check_write_mismatch: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}")
    if missing:
        print(f"check_write_mismatch: no crossing found for {', '.join(missing)} in every write", file=sys.stderr)
        return 1
    bad = [name for name, value in found if not math.isfinite(value)]
    if bad:
        print(f"check_write_mismatch: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
