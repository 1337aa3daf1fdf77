# Gain loop level, attack, decay, ripple and DC

import argparse
import os
import sys

import numpy as np

from bench_files import InputError, read_table, resolve

TARGET_VPP = 0.4
TARGET_VDD = 1.8
BAND_DB = 2.5
SETTLED = 5e-6
DC_GUARD = 2e-6
LOWEST_TONE = 1e6
HIGHEST_TONE = 50e6
CLOCK_PERIOD = 100e-9
CLOCK_EDGE = 50e-9
SAMPLE_AHEAD = 3e-9
COLUMNS = 11
BITS = 8
EPSILON = 1e-12


def progress(message):
    print(f"agc_loop: {message}", file=sys.stderr, flush=True)


def read_times(path):
    # Read a step run's five numbers or a steady tone's three
    times, _ = read_table(path, (3, 5))
    if times.shape[0] != 1:
        raise InputError(f"{path} holds {times.shape[0]} lines, not one")
    frequency, *moments = times[0]
    if not LOWEST_TONE <= frequency <= HIGHEST_TONE:
        raise InputError(f"{path} gives a tone of {frequency / 1e6:g} MHz, outside "
                         f"{LOWEST_TONE / 1e6:g} to {HIGHEST_TONE / 1e6:g} MHz")
    if len(moments) == 4:
        start, rise, fall, stop = moments
        if not start + SETTLED < rise < fall - SETTLED < stop - SETTLED:
            raise InputError(f"{path} gives start {start:g}, rise {rise:g}, fall {fall:g}, stop {stop:g}, "
                             f"which leave no {SETTLED * 1e6:g} us settled windows")
    else:
        start, stop = moments
        if not start + SETTLED < stop:
            raise InputError(f"{path} gives start {start:g}, stop {stop:g}, "
                             f"which leave no {SETTLED * 1e6:g} us settled window")
    return frequency, moments


def tone_edges(start, stop, period):
    count = int(np.floor((stop - start) / period + 1e-6))
    return start + period * np.arange(count + 1)


# Default to the 10 MHz tone, which the datasheet plot still assumes
def period_levels(time, output, start, stop, target, period=100e-9):
    # Take the peak-to-peak output over each whole tone period
    edges = tone_edges(start, stop, period)
    count = edges.size - 1
    slots = np.searchsorted(edges, time, side="right") - 1
    levels = np.full(count, np.nan)
    for index in range(count):
        inside = output[slots == index]
        if inside.size >= 10:
            levels[index] = 20 * np.log10(np.ptp(inside) / target)
    if np.isnan(levels).any():
        raise InputError(f"{np.count_nonzero(np.isnan(levels))} tone periods hold too few points")
    return edges[:-1], levels


def period_means(time, output, edges):
    # Integrate the linear interpolation exactly, so a period needs no whole number of points
    grid = np.union1d(time, edges)
    values = np.interp(grid, time, output)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    return np.diff(area[np.searchsorted(grid, edges)]) / np.diff(edges)


def dc_offset(time, output, edges, steps, period):
    # Leave out every period that overlaps a guard, including one that straddles a step, because
    # an amplitude step inside a period moves that period's mean by up to the step over pi.
    begins, means = edges[:-1], period_means(time, output, edges)
    kept = np.ones(begins.size, dtype=bool)
    for step in steps:
        kept &= ~((begins + period > step + EPSILON) & (begins < step + DC_GUARD - EPSILON))
    if not kept.any():
        raise InputError("no tone period lies outside the guard after the start and the steps")
    index = np.flatnonzero(kept)[np.argmax(np.abs(means[kept]))]
    return means[index], begins[index]


def settled(edges, levels, end, period):
    # Summarise the last periods before a step
    window = levels[(edges >= end - SETTLED - EPSILON) & (edges + period <= end + EPSILON)]
    amplitude = 20 * np.log10(np.mean(10 ** (window / 20)))
    return amplitude, np.ptp(window)


def settling_time(edges, levels, begin, end, period):
    # Time from a step until the level stays within the band
    inside = (edges >= begin - EPSILON) & (edges + period <= end + EPSILON)
    times, window = edges[inside], levels[inside]
    outside = np.flatnonzero(np.abs(window) > BAND_DB)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window.size - 1:
        raise InputError(f"the level is {window[-1]:+.2f} dB at {times[-1] * 1e6:.2f} us, "
                         f"still outside {BAND_DB} dB before {end * 1e6:g} us")
    return times[last] + period - begin


def code_sequence(time, bits, ready_time, stop, vdd):
    # Read the code just before each rising CLK edge from READY on
    first = int(np.ceil((ready_time - CLOCK_EDGE) / CLOCK_PERIOD))
    last = int(np.floor((stop - CLOCK_EDGE) / CLOCK_PERIOD))
    codes = []
    for edge in range(first, last + 1):
        sample = CLOCK_EDGE + edge * CLOCK_PERIOD - SAMPLE_AHEAD
        levels = [np.interp(sample, time, bit) for bit in bits]
        codes.append(sum(int(level > vdd / 2) << index for index, level in enumerate(levels)))
    return codes


def worst(values):
    # Keep the figure furthest from zero, with its sign
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Level, attack, decay, ripple and DC of the gain loop.")
    parser.add_argument("wave", help="time, differential output, READY and the eight code bits")
    parser.add_argument("times", help="tone frequency, start, rise, fall and stop, or frequency, start and stop")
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
        frequency, moments = read_times(resolve(arguments.times))
        start, stop = moments[0], moments[-1]
        period = 1 / frequency
        table, _ = read_table(resolve(arguments.wave), COLUMNS)
        time, output, ready = table[:, 0], table[:, 1], table[:, 2]
        backward = np.flatnonzero(np.diff(time) <= 0)
        if backward.size:
            raise InputError(f"the time column does not rise after {time[backward[0]] * 1e6:g} us")
        edges = tone_edges(start, stop, period)
        if time[0] > start or time[-1] < edges[-1] - period / 1000:
            raise InputError(f"the run covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                             f"not {start * 1e6:g} to {stop * 1e6:g} us")
        progress(f"read {time.size} points, target {target * 1e3:.1f} mVpp at {vdd:g} V, "
                 f"tone {frequency / 1e6:g} MHz")

        # Log the code from READY on
        risen = np.flatnonzero(ready > vdd / 2)
        if risen.size == 0:
            raise InputError("READY never rises")
        codes = code_sequence(time, table[:, 3:3 + BITS].T, time[risen[0]], stop, vdd)
        progress("code sequence: " + " ".join(map(str, codes)))

        # Measure each tone period
        begins, levels = period_levels(time, output, start, stop, target, period)
        dc, dc_time = dc_offset(time, output, edges, moments[:-1], period)
        progress(f"{begins.size} tone periods, largest DC {dc * 1e3:+.2f} mV "
                 f"in the period from {dc_time * 1e6:.3f} us")

        # Judge the settled windows and the steps
        figures = {}
        if len(moments) == 4:
            rise, fall = moments[1:3]
            weak_first, ripple_first = settled(begins, levels, rise, period)
            strong, ripple_strong = settled(begins, levels, fall, period)
            weak_last, ripple_last = settled(begins, levels, stop, period)
            progress(f"settled levels {weak_first:+.2f}, {strong:+.2f} and {weak_last:+.2f} dB")
            attack = settling_time(begins, levels, rise, fall, period)
            decay = settling_time(begins, levels, fall, stop, period)
            figures["level_weak_db"] = f"{worst([weak_first, weak_last]):.3f}"
            figures["level_strong_db"] = f"{strong:.3f}"
            figures["attack_us"] = f"{attack * 1e6:.2f}"
            figures["decay_us"] = f"{decay * 1e6:.2f}"
            figures["ripple_db"] = f"{max(ripple_first, ripple_strong, ripple_last):.3f}"
        else:
            level, ripple = settled(begins, levels, stop, period)
            progress(f"settled level {level:+.2f} dB")

            # Fail unless the level ends inside the band
            settling_time(begins, levels, start, stop, period)
            figures["level_db"] = f"{level:.3f}"
            figures["ripple_db"] = f"{ripple:.3f}"
        figures["dc_mv"] = f"{dc * 1e3:.2f}"
    except InputError as error:
        print(f"agc_loop: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
