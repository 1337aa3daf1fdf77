# Third-harmonic distortion of a transient

import argparse
import sys

import numpy as np

from bench_files import InputError, read_table, resolve

# Linear resampling of a coarser record adds errors near -50 dBc, so such a record is refused
MIN_RAW_POINTS_PER_PERIOD = 100
MAX_COLUMNS = 200


def progress(message):
    print(f"hd3: {message}", file=sys.stderr, flush=True)


def read_wrdata(path, vector):
    # Take any even number of columns, since wrdata writes a time column before every vector
    table, line_numbers = read_table(path, range(2, MAX_COLUMNS + 1, 2), "time and value pairs")

    # Check time and value pairs
    columns = table.shape[1]
    if vector > columns // 2:
        raise InputError(f"{path} holds {columns // 2} vectors, so vector {vector} is missing")
    time = table[:, 0]
    for pair in range(1, columns // 2):
        if not np.array_equal(table[:, 2 * pair], time):
            raise InputError(f"{path} column {2 * pair + 1} is not the same time as column 1")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise InputError(f"{path} line {line_numbers[backwards[0] + 1]} goes back in time")
    return time, table[:, 2 * vector - 1]


def harmonics(time, value, freq, periods, points):
    span = periods / freq
    start = time[-1] - span

    # Check record length and density
    if start < time[0] - 1e-6 / freq:
        raise InputError(
            f"record covers {(time[-1] - time[0]) * freq:.3f} periods, fewer than the {periods} requested"
        )
    raw = np.count_nonzero(time >= start)
    if raw < MIN_RAW_POINTS_PER_PERIOD * periods:
        raise InputError(
            f"only {raw} points in the last {periods} periods, at least "
            f"{MIN_RAW_POINTS_PER_PERIOD} a period are needed, so the transient needs a smaller maximum step"
        )
    progress(f"analysing {periods} periods from {start:.6g} s to {time[-1]:.6g} s, {raw} raw points")

    # Resample whole periods uniformly
    count = periods * points
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, value)
    samples -= samples.mean()

    # Take amplitudes from the spectrum
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    fundamental = amplitude[periods]
    third = amplitude[3 * periods]

    # Refuse a record whose power lies off the tone
    total = np.sqrt(np.sum(amplitude[1:] ** 2))
    if not fundamental > 0.7 * total:
        raise InputError(f"most of the record's power is not at {freq:.6g} Hz")
    return fundamental, third


def main(argv=None):
    parser = argparse.ArgumentParser(description="Third-harmonic distortion of an ngspice wrdata transient.")
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR unless absolute")
    parser.add_argument("--freq", type=float, default=10e6, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=8, help="whole periods at the end to analyse")
    parser.add_argument("--points", type=int, default=256, help="resampled points a period")
    parser.add_argument("--vector", type=int, default=1, help="which written vector holds the output")
    arguments = parser.parse_args(argv)

    try:
        if not (np.isfinite(arguments.freq) and arguments.freq > 0):
            raise InputError("--freq must be a positive frequency")
        if arguments.periods < 1:
            raise InputError("--periods must be at least 1")
        if arguments.points < 8:
            raise InputError("--points must be at least 8")
        if arguments.vector < 1:
            raise InputError("--vector counts from 1")

        path = resolve(arguments.file)
        time, value = read_wrdata(path, arguments.vector)
        progress(f"read {time.size} points from {path}")
        fundamental, third = harmonics(time, value, arguments.freq, arguments.periods, arguments.points)
        hd3_dbc = 20 * np.log10(third / fundamental)
        if not np.isfinite(hd3_dbc):
            raise InputError("third harmonic is exactly zero")
    except InputError as error:
        print(f"hd3: error: {error}", file=sys.stderr)
        return 1

    print(f"hd3_dbc = {hd3_dbc:.4f}")
    print(f"vout_vpp = {2 * fundamental:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
