#!/usr/bin/env python3
"""Write errors, write time, the fresh lows at wordline rise and the release and wordline fall
margins of the write_mismatch bench, from the waveforms that its deck wrote with wrdata."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gen_benches as gb  # noqa: E402
from check_pattern import Window, WaveError, column, nanoseconds, read_waves, supply  # noqa: E402
from gen_write_mismatch import COLUMNS, REST, SEQUENCE, START, STOP_NS, WORD  # noqa: E402

REPLICA = "xctl.xrep.q"

# an event that is not found stands at these times, so every figure made from it fails
NEVER = 1.0
SETTLED = 0.0


def storage(r, c, node):
    return f"xr{r}c{c}.{node}"


def crossing(time, values, level, rising, window, last=False):
    """The first (or last) time in the window at which the values cross the level in the given
    direction, interpolated between the two points around it; NEVER if they do not."""
    points = range(max(window.first, 1), window.last)
    for i in reversed(points) if last else points:
        before, after = values[i - 1], values[i]
        if (before < level <= after) if rising else (before > level >= after):
            return time[i - 1] + (time[i] - time[i - 1]) * (level - before) / (after - before)
    return NEVER


def into_band(time, values, level, above, window):
    """The time at which the node last enters its band (above or below the level) in the
    window; SETTLED if it never leaves it, NEVER if it ends outside it."""
    inside = [(v > level) if above else (v < level) for v in values[window.first:window.last]]
    if all(inside):
        return SETTLED
    if not inside[-1]:
        return NEVER
    return crossing(time, values, level, above, window, last=True)


def value_at(time, values, instant):
    """The value at an instant, interpolated between the points around it."""
    for i in range(1, len(time)):
        if time[i] >= instant:
            return values[i - 1] + (values[i] - values[i - 1]) * (instant - time[i - 1]) / (time[i] - time[i - 1])
    return values[-1]


def tail_lost(high, low, window):
    """1 if the stored value is lost in the window, or the window holds no time point."""
    if not window:
        return 1
    return int(min(h - lo for h, lo in zip(high[window.first:window.last], low[window.first:window.last])) <= 0)


def figures(waves, vdd, cell=storage):
    """(name, value) in print order, and the events that were not found."""
    time = column(waves, "time")

    def node(name):
        return column(waves, name)

    half = vdd / 2
    low, high = 0.1 * vdd, 0.9 * vdd
    errors = 0
    write_ns = []
    release = []
    wwl_lag = []
    fresh = []
    replica = []
    missing = []
    old = list(START)

    for k, (kind, word, data) in enumerate(SEQUENCE):
        start = nanoseconds(gb.edge_ns(k) - 1.0)
        stop = nanoseconds(gb.edge_ns(k + 1) - 1.0 if k + 1 < len(SEQUENCE) else STOP_NS)
        window = Window(time, start, stop)
        tail = Window(time, nanoseconds(stop * 1e9 - 0.4), stop)

        if kind == "read":
            for c in range(COLUMNS):
                dout = node(f"dout{c}")
                if not tail:
                    errors += 1
                elif data[c]:
                    errors += min(dout[tail.first:tail.last]) < high
                else:
                    errors += max(dout[tail.first:tail.last]) > low
            continue

        # the word at the end of the cycle
        for c in range(COLUMNS):
            q, qb = node(cell(word, c, "q")), node(cell(word, c, "qb"))
            errors += tail_lost(q, qb, tail) if data[c] else tail_lost(qb, q, tail)

        # wwl at half supply to the last storage node in its band
        t_wwl = crossing(time, node("wwl"), half, True, window)
        if t_wwl == NEVER:
            missing.append(f"wwl rise in write {len(write_ns) + 1}")
        t_last = t_wwl
        for c in range(COLUMNS):
            for name, target in ((cell(word, c, "q"), data[c]), (cell(word, c, "qb"), 1 - data[c])):
                entered = into_band(time, node(name), high if target else low, bool(target), window)
                t_last = max(t_last, entered)
        write_ns.append((t_last - t_wwl) * 1e9 if max(t_wwl, t_last) < NEVER else 1e3)

        # lows at wwl rise: the replica's, and every real one that the last write left
        replica.append(value_at(time, node(REPLICA), t_wwl) * 1e3 if t_wwl < NEVER else 1e4)
        if k > 0:
            for c in range(COLUMNS):
                name = cell(word, c, "qb" if old[c] else "q")
                fresh.append(value_at(time, node(name), t_wwl) * 1e3 if t_wwl < NEVER else -1e4)

        # the last flipping cell's rising node at half supply, against the column lines' fall
        # and the wwl fall
        after_rise = Window(time, t_wwl, stop)
        t_cross = SETTLED
        t_line_first, t_line_last = NEVER, SETTLED
        for c in range(COLUMNS):
            if data[c] != old[c]:
                rising = cell(word, c, "q" if data[c] else "qb")
                t_cross = max(t_cross, crossing(time, node(rising), half, True, after_rise, last=True))
            line = node(f"{'wo' if data[c] else 'wz'}{c}")
            t_fall = crossing(time, line, half, False, after_rise)
            t_line_first = min(t_line_first, t_fall)
            t_line_last = max(t_line_last, t_fall)
        t_wwl_fall = crossing(time, node("wwl"), half, False, after_rise)
        found = max(t_wwl, t_cross, t_line_last, t_wwl_fall) < NEVER and t_cross > SETTLED
        if not found:
            missing.append(f"a crossing or a line fall in write {len(write_ns)}")
        release.append((t_line_first - t_cross) * 1e12 if found else -1e5)
        wwl_lag.append((t_wwl_fall - t_line_last) * 1e12 if found else -1e5)
        old = list(data)

    # the other rows of the columns still hold their words
    tail = Window(time, nanoseconds(STOP_NS - 0.4), nanoseconds(STOP_NS))
    for c in range(COLUMNS):
        for r in range(gb.WORDS):
            if r != WORD:
                q, qb = node(cell(r, c, "q")), node(cell(r, c, "qb"))
                errors += tail_lost(q, qb, tail) if REST[c] else tail_lost(qb, q, tail)

    out = [("write_errors", errors), ("write_ns", max(write_ns))]
    out += [("fresh_low_mv", value) for value in fresh]
    out += [("replica_low_mv", value) for value in replica]
    out.append(("replica_lead_mv", replica[-1] - min(fresh)))
    out.append(("release_ps", min(release)))
    out.append(("wwl_lag_ps", min(wwl_lag)))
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
        print(f"check_write_mismatch: not found: {', '.join(missing)}", file=sys.stderr)
        return 1
    bad = [name for name, value in found if not math.isfinite(value)]
    if bad:
        print(f"check_write_mismatch: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
