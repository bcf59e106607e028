#!/usr/bin/env python3
"""Bit errors, access and write times and the read timeline of the macro bench, from its pattern
and the waveforms that its deck wrote with wrdata."""

import argparse
import bisect
import math
import sys
from array import array
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from macro_pattern import BITS, PatternError, array_node, edge_ns, read_cycles, timeline_read  # noqa: E402

INSTANCE = "xdut"


class WaveError(ValueError):
    pass


def column_name(header: str) -> str:
    name = header.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path: Path) -> dict[str, array]:
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        stream = open(path)
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    with stream:
        names = [column_name(word) for word in stream.readline().split()]
        if not names or names[0] != "time":
            raise WaveError(f"{path}: the first line must name the columns, time first")
        # 'wrdata all' writes the time vector once more as a column of its own
        keep = []
        for index, name in enumerate(names):
            if name in names[:index]:
                if name != "time":
                    raise WaveError(f"{path}: column {name} given twice")
            else:
                keep.append((index, name))
        columns = [array("d") for _ in keep]
        for number, line in enumerate(stream, 2):
            fields = line.split()
            if len(fields) != len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
            try:
                for column, (index, _) in zip(columns, keep):
                    value = float(fields[index])
                    if not math.isfinite(value):
                        raise ValueError
                    column.append(value)
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in {line.strip()[:80]}") from None
    waves = {name: column for column, (_, name) in zip(columns, keep)}
    time = waves["time"]
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return waves


def column(waves, node):
    try:
        return waves[node]
    except KeyError:
        raise WaveError(f"no column for {node}") from None


def nanoseconds(t_ns: float) -> float:
    """A window edge as the deck used to type it, to the picosecond."""
    return float(f"{t_ns:.3f}e-9")


class Window:
    """Time points strictly inside (start, stop), as index range [first, last)."""

    def __init__(self, time, start, stop):
        self.first = bisect.bisect_right(time, start)
        self.last = max(self.first, bisect.bisect_left(time, stop))

    def __bool__(self):
        return self.last > self.first


def highest_inside_or_zero(values, window):
    """max(v * window) over the run: values outside the window count as 0."""
    inside = max(values[window.first:window.last], default=-math.inf)
    outside = 0.0 if window.first > 0 or window.last < len(values) else -math.inf
    return max(inside, outside)


def lowest_inside_or_ten_up(values, window):
    """min(v + 10 * (1 - window)) over the run."""
    inside = min(values[window.first:window.last], default=math.inf)
    outside = min(min(values[:window.first], default=math.inf), min(values[window.last:], default=math.inf))
    return min(inside, outside + 10.0)


def first_time(time, values, window, above):
    """Time of the first point in the window beyond the level test, or 1 s if there is none."""
    for i in range(window.first, window.last):
        if above(values[i]):
            return time[i]
    return 1.0


def last_time(time, values, window, test):
    """Time of the last point in the window that passes the test, or 0 if there is none."""
    for i in range(window.last - 1, window.first - 1, -1):
        if test(values[i]):
            return time[i]
    return 0.0


def pattern_figures(cycles, waves, vdd, instance=INSTANCE):
    """bit_errors, access_ns, write_ns, reads_timed and writes_timed, from the time points
    themselves: a time is that of the last point still outside its band."""
    time = column(waves, "time")
    clk = column(waves, "clk")
    dout = [column(waves, f"dout{b}") for b in range(BITS)]
    half = vdd / 2
    low_band = 0.1 * vdd
    high_band = 0.9 * vdd

    bit_errors = 0
    access = write = 0.0
    reads_timed = writes_timed = 0
    shown = None
    timeable = 0
    for k, (kind, word, data) in enumerate(cycles):
        stop = nanoseconds(edge_ns(k + 1) - 1.0)
        window = Window(time, nanoseconds(edge_ns(k) - 1.0), stop)
        t_clk = first_time(time, clk, window, lambda v: v > half)

        if kind == "read":
            # dout within 10% of its rail at the end of the cycle; a tail with no time point
            # is an error, not a pass
            tail = Window(time, nanoseconds(edge_ns(k + 1) - 1.0 - 0.4), stop)
            bit_errors += not tail
            t_last = 0.0
            for b, values in enumerate(dout):
                if (data >> b) & 1:
                    bit_errors += lowest_inside_or_ten_up(values, tail) < high_band
                    t_bit = last_time(time, values, window, lambda v: v < half)
                else:
                    bit_errors += highest_inside_or_zero(values, tail) > low_band
                    t_bit = last_time(time, values, window, lambda v: v > half)
                t_last = max(t_last, t_bit)
            if t_last > t_clk:
                reads_timed += 1
                access = max(access, t_last - t_clk)
            timeable += shown is not None and shown != data
            shown = data
        else:
            # dout holds its last value through write and idle cycles
            for values in dout:
                bit_errors += highest_inside_or_zero(values, window) - lowest_inside_or_ten_up(values, window) > half

        if kind == "write":
            t_wl = first_time(time, column(waves, f"{instance}.wwl{word}"), window, lambda v: v > half)
            t_last = t_wl
            for b in range(BITS):
                value = (data >> b) & 1
                for node, target in (("q", value), ("qb", 1 - value)):
                    values = column(waves, array_node(instance, word, b, node))
                    if target:
                        t_bit = last_time(time, values, window, lambda v: v < high_band)
                    else:
                        t_bit = last_time(time, values, window, lambda v: v > low_band)
                    t_last = max(t_last, t_bit)
            # a wordline that never rose leaves the write untimed
            if t_wl < 1:
                writes_timed += 1
                write = max(write, t_last - t_wl)

    # every read that changes dout must be timed, and every write, so that a bench that timed
    # nothing cannot pass
    writes = sum(kind == "write" for kind, _, _ in cycles)
    return {
        "bit_errors": bit_errors,
        "access_ns": access * 1e9 + 1e3 * (reads_timed < timeable),
        "write_ns": write * 1e9 + 1e3 * (writes_timed < writes),
        "reads_timed": reads_timed,
        "writes_timed": writes_timed,
    }


def when(time, values, level, rising, start, stop):
    """The first crossing of a level in a window, interpolated between the points around it,
    as ngspice's 'meas tran ... when' finds it (the loop of com_measure_when, with from and
    to); nan if there is none."""
    rises = falls = 0
    first = 0
    below = False
    previous_t = previous_v = 0.0
    for t, v in zip(time, values):
        if t < start:
            continue
        if t > stop:
            break
        if first == 1:
            below = v < level
            if previous_v <= level <= v and not below:
                rises = 1
        elif first > 1:
            if below and v >= level:
                below = False
                rises += 1
            elif not below and v <= level:
                below = True
                falls += 1
            if (rises if rising else falls) == 1:
                return previous_t + (level - previous_v) * (t - previous_t) / (v - previous_v)
        first += 1
        previous_t, previous_v = t, v
    return math.nan


def at(time, values, instant):
    """The value at an instant, interpolated as ngspice's 'meas tran ... find ... at' does."""
    for i in range(1, len(time)):
        if time[i - 1] <= instant <= time[i]:
            return values[i - 1] + (instant - time[i - 1]) * (values[i] - values[i - 1]) / (time[i] - time[i - 1])
    return math.nan


def timeline_figures(cycles, waves, vdd, instance=INSTANCE):
    """wl and the replica bitline at half supply and the fall of sen, from the clock edge, in
    the first read, and the read bitline of a stored 0 when sen falls."""
    k, word, bit = timeline_read(cycles)
    start, stop = nanoseconds(edge_ns(k) - 1.0), nanoseconds(edge_ns(k + 1) - 1.0)
    time = column(waves, "time")
    half = vdd / 2

    def measured(node, rising):
        # ngspice keeps a measure's result as it prints it, to 7 digits, and computes on with that
        return float(f"{when(time, column(waves, node), half, rising, start, stop):.6e}")

    t_edge = measured("clk", True)
    t_wl = measured(f"{instance}.rwl{word}", True)
    t_replica = measured(f"{instance}.rrbl", False)
    t_sense = measured(f"{instance}.sen", False)
    return {
        "wl_ns": (t_wl - t_edge) * 1e9,
        "replica_ns": (t_replica - t_edge) * 1e9,
        "sense_ns": (t_sense - t_edge) * 1e9,
        "rbl0_sense_v": at(time, column(waves, f"{instance}.rbl{bit}"), t_sense),
    }


def supply(waves):
    values = column(waves, "vdd")
    if max(values) - min(values) > 1e-6 or not values[0] > 0:
        raise WaveError("the supply column is not one positive level")
    return values[0]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", type=Path)
    parser.add_argument("waves", type=Path)
    args = parser.parse_args(argv)
    try:
        cycles = read_cycles(args.pattern)
        waves = read_waves(args.waves)
        vdd = supply(waves)
        figures = pattern_figures(cycles, waves, vdd) | timeline_figures(cycles, waves, vdd)
    except (PatternError, WaveError) as error:
        print(f"check_pattern: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}")
    missing = [name for name, value in figures.items() if math.isnan(value)]
    if missing:
        print(f"check_pattern: no crossing found for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
