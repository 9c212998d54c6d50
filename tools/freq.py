#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

TARGET_HZ = 100e3
STEADY_PERIODS = 8        # periods that must agree for the clock to count as running
STEADY_SPREAD = 0.02      # largest period over smallest, less one
RUNT_WIDTH = 1e-6         # shortest high or low time of a sound clock; half a period at 145 kHz is 3.4 us


class MeasureError(Exception):
    pass


# WAVEFORM FILES

# ngspice's wrdata with wr_singlescale and wr_vecnames: a header of names,
# then time and one column for each vector.
def read_table(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise from sample to sample")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, path="waveform"):
    if name not in table:
        raise MeasureError(f"{path}: no column '{name}' (has {', '.join(sorted(table))})")
    return table[name]


# CROSSINGS AND PERIODS

def crossings(time, value, level, edge="rise"):
    """Times where value passes level, rising or falling, interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = np.asarray(value, dtype=float)[index], np.asarray(value, dtype=float)[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def all_edges(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")]))


def check_edges(edges, start, end, width=RUNT_WIDTH):
    """Fail on any high or low pulse shorter than width between start and end."""
    edges = edges[(edges >= start) & (edges <= end)]
    short = np.nonzero(np.diff(edges) < width)[0]
    if len(short):
        at = edges[short[0]]
        raise MeasureError(f"runt on the clock at {at * 1e6:.3f} us, {(edges[short[0] + 1] - at) * 1e9:.1f} ns wide")


def check_runts(time, value, level, start, end, width=RUNT_WIDTH):
    check_edges(all_edges(time, value, level), start, end, width)


def short_pulses(edges, start, end, width=RUNT_WIDTH):
    """Start times of the high or low pulses shorter than width between start and end."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= end)]
    return edges[np.nonzero(np.diff(edges) < width)[0]]


def first_steady(rises, count=STEADY_PERIODS, spread=STEADY_SPREAD, before=math.inf):
    """Start of the first run of count periods within spread of each other, ending by before."""
    rises = np.asarray(rises, dtype=float)
    periods = np.diff(rises)
    for start in range(len(periods) - count + 1):
        window = periods[start:start + count]
        if rises[start + count] > before:
            break
        if window.max() <= window.min() * (1.0 + spread):
            return float(rises[start])
    raise MeasureError(f"no {count} periods within {spread:.0%} of each other before {before * 1e6:.1f} us")


def mean_frequency(rises, start, count=STEADY_PERIODS, skip=0, end=math.inf):
    """Frequency over count whole periods from the rising edge after start, skipping skip periods, ending by end."""
    rises = np.asarray(rises, dtype=float)
    after = rises[(rises > start) & (rises <= end)][skip:]
    if len(after) < count + 1:
        raise MeasureError(f"{max(len(after) - 1, 0)} whole periods between {start * 1e6:.1f} us and "
                           f"{min(end, 1.0) * 1e6:.1f} us, {count} needed")
    return count / (after[count] - after[0])


def slot_frequency(rises, start, end, periods=1):
    """Frequency over the last whole periods in [start, end]; the first period after start is never used."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= end)]
    if len(inside) < periods + 2:
        raise MeasureError(f"fewer than {periods + 1} whole periods between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    return periods / (inside[-1] - inside[-1 - periods])


# FIGURES

def error_pct(frequency, target=TARGET_HZ):
    return abs(frequency / target - 1.0) * 100.0


def worst_drift_pct(frequencies, reference):
    return max(abs(value / reference - 1.0) * 100.0 for value in frequencies)


def trim_steps_khz(frequencies):
    """Smallest step signed in the trim's direction (frequency falls as the code rises) and largest magnitude."""
    steps = -np.diff(np.asarray(frequencies, dtype=float)) / 1e3
    if len(steps) == 0:
        raise MeasureError("fewer than two codes")
    return float(steps.min()), float(np.abs(steps).max())


def cover_khz(f_low_code, f_high_code, target=TARGET_HZ):
    """Margin of target inside the range of the two end codes (negative when outside)."""
    return min(f_low_code - target, target - f_high_code) / 1e3


def code_at(table, time, level, bits=6, path="waveform"):
    code = 0
    for bit in range(bits):
        trace = column(table, f"trim{bit}", path)
        if np.interp(time, table["time"], trace) >= level:
            code |= 1 << bit
    return code


def read_slots(path):
    """Rows of 'code start end' in seconds."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    if not rows:
        raise MeasureError(f"{path}: empty file")
    slots = []
    for number, words in enumerate(rows, start=1):
        try:
            code, start, end = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected 'code start end'")
        if len(words) != 3 or not start < end:
            raise MeasureError(f"{path}:{number}: expected 'code start end' with start before end")
        slots.append((code, start, end))
    return slots


def slot_frequencies(table, slots, level, periods=1, path="waveform"):
    rises = crossings(table["time"], column(table, "osc", path), level)
    edges = all_edges(table["time"], table["osc"], level)
    found = []
    for code, start, end in slots:
        check_edges(edges, start, end)
        found.append((code, slot_frequency(rises, start, end, periods)))
    return found


# COMMANDS

def startup(args):
    table = read_table(args.file)
    level = args.vdd / 2.0
    time = table["time"]
    rises = crossings(time, column(table, "osc", args.file), level)
    done = crossings(time, column(table, "done", args.file), level)
    if len(done) == 0:
        raise MeasureError(f"{args.file}: cal_done never rose")
    trim_edges = [crossings(time, column(table, f"trim{bit}", args.file), level) for bit in range(6)]
    first_trim = min((edges[0] for edges in trim_edges if len(edges)), default=math.inf)
    t_osc = first_steady(rises, before=min(first_trim, done[0]))
    check_runts(time, table["osc"], level, t_osc, time[-1])
    frequency = mean_frequency(rises, done[0], skip=1)
    print(f"t_osc_us = {t_osc * 1e6:.4f}")
    print(f"t_done_us = {done[0] * 1e6:.4f}")
    print(f"f_cal_khz = {frequency / 1e3:.5f}")
    print(f"cal_err_pct = {error_pct(frequency):.5f}")
    print(f"cal_code = {code_at(table, time[-1], level, path=args.file)}")


def start(args):
    table = read_table(args.file)
    level = args.vdd / 2.0
    time = table["time"]
    rises = crossings(time, column(table, "osc", args.file), level)
    t_osc = first_steady(rises)
    check_runts(time, table["osc"], level, t_osc, time[-1])
    print(f"t_osc_us = {t_osc * 1e6:.4f}")
    print(f"f_khz = {mean_frequency(rises, t_osc) / 1e3:.5f}")


def trim(args):
    table = read_table(args.file)
    found = slot_frequencies(table, read_slots(args.slots), args.vdd / 2.0, args.periods, args.file)
    codes = [code for code, _ in found]
    if codes != sorted(codes) or len(set(codes)) != len(codes):
        raise MeasureError(f"{args.slots}: codes must rise from slot to slot")
    step_min, step_max = trim_steps_khz([frequency for _, frequency in found])
    for code, frequency in found:
        print(f"f_code{code}_khz = {frequency / 1e3:.5f}")
    print(f"step_min_khz = {step_min:.5f}")
    print(f"step_max_khz = {step_max:.5f}")
    nearest = min(found, key=lambda item: abs(item[1] - TARGET_HZ))
    print(f"code_nearest = {nearest[0]}")


def cover(args):
    table = read_table(args.file)
    found = dict(slot_frequencies(table, read_slots(args.slots), args.vdd / 2.0, args.periods, args.file))
    for code in (args.low_code, args.high_code):
        if code not in found:
            raise MeasureError(f"{args.slots}: no slot for code {code}")
    print(f"f_low_code_khz = {found[args.low_code] / 1e3:.5f}")
    print(f"f_high_code_khz = {found[args.high_code] / 1e3:.5f}")
    print(f"cover_khz = {cover_khz(found[args.low_code], found[args.high_code]):.5f}")


def frequency(args):
    table = read_table(args.file)
    rises = crossings(table["time"], column(table, "osc", args.file), args.vdd / 2.0)
    check_runts(table["time"], table["osc"], args.vdd / 2.0, args.after, min(args.before, table["time"][-1]))
    print(f"f_khz = {mean_frequency(rises, args.after, count=args.periods, end=args.before) / 1e3:.5f}")


# A runt and the short gap next to it are two short pulses, and count as one
# runt. Each runt adds one rise, which the period count leaves out.
def runts(args):
    table = read_table(args.file)
    time, value = table["time"], column(table, "osc", args.file)
    level = args.vdd / 2.0
    end = min(args.before, time[-1])
    count = 0
    last = -math.inf
    for start in short_pulses(all_edges(time, value, level), args.after, end):
        if start - last >= RUNT_WIDTH:
            count += 1
        last = start
    rises = crossings(time, value, level)
    periods = len(rises[(rises >= args.after) & (rises <= end)]) - 1 - count
    if periods < args.periods:
        raise MeasureError(f"{max(periods, 0)} whole periods between {args.after * 1e6:.1f} us and {end * 1e6:.1f} us, "
                           f"{args.periods} needed")
    print(f"periods = {periods}")
    print(f"runts = {count}")


def periods(args):
    table = read_table(args.file)
    rises = crossings(table["time"], column(table, "osc", args.file), args.vdd / 2.0)
    if len(rises) < 2:
        raise MeasureError(f"{args.file}: fewer than two rising edges")
    for start, period in zip(rises[:-1], np.diff(rises)):
        print(f"{start:.9e} {1e-3 / period:.5f}")


def drift(args):
    if len(args.frequencies) < 1:
        raise MeasureError("no frequencies given")
    print(f"drift_pct = {worst_drift_pct(args.frequencies, args.reference):.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency of the runrc clock from interpolated threshold crossings.")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("startup", help="start-up time and calibrated error of a start-up run")
    one.add_argument("file")
    one.add_argument("--vdd", type=float, required=True)
    one.set_defaults(run=startup)

    one = commands.add_parser("start", help="start-up time and first steady frequency of a fixed-code run")
    one.add_argument("file")
    one.add_argument("--vdd", type=float, required=True)
    one.set_defaults(run=start)

    one = commands.add_parser("trim", help="frequency per code of a stepped run, and its steps")
    one.add_argument("file")
    one.add_argument("--slots", required=True)
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--periods", type=int, default=1, help="whole periods averaged at the end of each slot")
    one.set_defaults(run=trim)

    one = commands.add_parser("cover", help="margin of 100 kHz between two codes of a stepped run")
    one.add_argument("file")
    one.add_argument("--slots", required=True)
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--low-code", type=int, default=2)
    one.add_argument("--high-code", type=int, default=61)
    one.add_argument("--periods", type=int, default=1, help="whole periods averaged at the end of each slot")
    one.set_defaults(run=cover)

    # Two commands read the clock in a window of time.
    for name, summary, periods_help, run in (
            ("frequency", "mean frequency over whole periods after a time", "whole periods averaged", frequency),
            ("runts", "number of runts on the clock after a time", "whole periods needed in the window", runts)):
        one = commands.add_parser(name, help=summary)
        one.add_argument("file")
        one.add_argument("--vdd", type=float, required=True)
        one.add_argument("--after", type=float, required=True, help="seconds")
        one.add_argument("--before", type=float, default=math.inf, help="seconds")
        one.add_argument("--periods", type=int, default=STEADY_PERIODS, help=periods_help)
        one.set_defaults(run=run)

    one = commands.add_parser("periods", help="start and frequency in kHz of every whole period")
    one.add_argument("file")
    one.add_argument("--vdd", type=float, required=True)
    one.set_defaults(run=periods)

    one = commands.add_parser("drift", help="largest change from a reference frequency")
    one.add_argument("--reference", type=float, required=True)
    one.add_argument("frequencies", type=float, nargs="+")
    one.set_defaults(run=drift)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"freq.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
