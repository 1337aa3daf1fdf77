# Gain loop level, attack, decay and ripple

import argparse
import os
import sys

import numpy as np

from bench_files import InputError, read_lines, resolve

PERIOD = 100e-9
TARGET_VPP = 0.4
TARGET_VDD = 1.8
BAND_DB = 2.5
SETTLED = 5e-6
CLOCK_EDGE = 50e-9
SAMPLE_AHEAD = 3e-9
COLUMNS = 11
BITS = 8


def progress(message):
    print(f"agc_loop: {message}", file=sys.stderr, flush=True)


def read_table(path, columns):
    rows = []
    for number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise InputError(f"{path} line {number} has {len(fields)} columns, not {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}")
        if not all(np.isfinite(row)):
            raise InputError(f"{path} line {number} holds NaN or infinity")
        rows.append(row)
    if not rows:
        raise InputError(f"{path} holds no data")
    return np.array(rows)


def read_times(path):
    times = read_table(path, 4)
    if times.shape[0] != 1:
        raise InputError(f"{path} holds {times.shape[0]} lines, not one")
    start, rise, fall, stop = times[0]
    if not start + SETTLED < rise < fall - SETTLED < stop - SETTLED:
        raise InputError(f"{path} gives start {start:g}, rise {rise:g}, fall {fall:g}, stop {stop:g}, "
                         f"which leave no {SETTLED * 1e6:g} us settled windows")
    return start, rise, fall, stop


def period_levels(time, output, start, stop, target):
    # Take the peak-to-peak output over each whole tone period
    count = int(round((stop - start) / PERIOD))
    edges = start + PERIOD * np.arange(count + 1)
    slots = np.searchsorted(edges, time, side="right") - 1
    levels = np.full(count, np.nan)
    for index in range(count):
        inside = output[slots == index]
        if inside.size >= 10:
            levels[index] = 20 * np.log10(np.ptp(inside) / target)
    if np.isnan(levels).any():
        raise InputError(f"{np.count_nonzero(np.isnan(levels))} tone periods hold too few points")
    return edges[:-1], levels


def settled(edges, levels, end):
    # Summarise the last periods before a step
    window = levels[(edges >= end - SETTLED - 1e-12) & (edges + PERIOD <= end + 1e-12)]
    amplitude = 20 * np.log10(np.mean(10 ** (window / 20)))
    return amplitude, np.ptp(window)


def settling_time(edges, levels, begin, end):
    # Time from a step until the level stays within the band
    inside = (edges >= begin - 1e-12) & (edges + PERIOD <= end + 1e-12)
    times, window = edges[inside], levels[inside]
    outside = np.flatnonzero(np.abs(window) > BAND_DB)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window.size - 1:
        raise InputError(f"the level is {window[-1]:+.2f} dB at {times[-1] * 1e6:.2f} us, "
                         f"still outside {BAND_DB} dB when the step at {end * 1e6:g} us comes")
    return times[last] + PERIOD - begin


def code_sequence(time, bits, ready_time, stop, vdd):
    # Read the code just before each rising CLK edge from READY on
    first = int(np.ceil((ready_time - CLOCK_EDGE) / PERIOD))
    last = int(np.floor((stop - CLOCK_EDGE) / PERIOD))
    codes = []
    for edge in range(first, last + 1):
        sample = CLOCK_EDGE + edge * PERIOD - SAMPLE_AHEAD
        levels = [np.interp(sample, time, bit) for bit in bits]
        codes.append(sum(int(level > vdd / 2) << index for index, level in enumerate(levels)))
    return codes


def worst(values):
    # Keep the figure furthest from zero, with its sign
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Level, attack, decay and ripple of the gain loop.")
    parser.add_argument("wave", help="time, differential output, READY and the eight code bits")
    parser.add_argument("times", help="tone start, rise to the strong level, fall back, and stop")
    parser.add_argument("--vdd", type=float, help="supply in V (default SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        vdd = arguments.vdd
        if vdd is None:
            if not os.environ.get("SIGNOFF_VDD"):
                raise InputError("no --vdd and no SIGNOFF_VDD, so the target level is unknown")
            vdd = float(os.environ["SIGNOFF_VDD"])
        if not 1.0 < vdd < 2.5:
            raise InputError(f"a supply of {vdd:g} V is outside the macro's range")
        target = TARGET_VPP * vdd / TARGET_VDD

        # Read the run
        start, rise, fall, stop = read_times(resolve(arguments.times))
        table = read_table(resolve(arguments.wave), COLUMNS)
        time, output, ready = table[:, 0], table[:, 1], table[:, 2]
        if time[0] > start or time[-1] < stop - PERIOD / 2:
            raise InputError(f"the run covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                             f"not {start * 1e6:g} to {stop * 1e6:g} us")
        progress(f"read {time.size} points, target {target * 1e3:.1f} mVpp at {vdd:g} V")

        # Log the code from READY on
        risen = np.flatnonzero(ready > vdd / 2)
        if risen.size == 0:
            raise InputError("READY never rises")
        codes = code_sequence(time, table[:, 3:3 + BITS].T, time[risen[0]], stop, vdd)
        progress("code sequence: " + " ".join(map(str, codes)))

        # Judge the settled windows and the two steps
        edges, levels = period_levels(time, output, start, stop, target)
        weak_first, ripple_first = settled(edges, levels, rise)
        strong, ripple_strong = settled(edges, levels, fall)
        weak_last, ripple_last = settled(edges, levels, stop)
        progress(f"settled levels {weak_first:+.2f}, {strong:+.2f} and {weak_last:+.2f} dB")
        attack = settling_time(edges, levels, rise, fall)
        decay = settling_time(edges, levels, fall, stop)
    except InputError as error:
        print(f"agc_loop: error: {error}", file=sys.stderr)
        return 1

    print(f"level_weak_db = {worst([weak_first, weak_last]):.3f}")
    print(f"level_strong_db = {strong:.3f}")
    print(f"attack_us = {attack * 1e6:.2f}")
    print(f"decay_us = {decay * 1e6:.2f}")
    print(f"ripple_db = {max(ripple_first, ripple_strong, ripple_last):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
