# Gain against control voltage

import argparse
import sys
from decimal import Decimal

import numpy as np

from bench_files import InputError, read_lines, read_table, resolve

# Accept print rounding of the control voltage up to a thousandth of a step
STEP_TOLERANCE = 1e-3


def progress(message):
    print(f"sweep: {message}", file=sys.stderr, flush=True)


def read_sweep(path):
    table, line_numbers = read_table(path, 2, "control and gain_db")
    return table[:, 0], table[:, 1], line_numbers


def check_steps(path, control, line_numbers):
    steps = np.diff(control)
    falling = np.flatnonzero(steps <= 0)
    if falling.size:
        raise InputError(f"{path} line {line_numbers[falling[0] + 1]} does not raise the control voltage")
    nominal = (control[-1] - control[0]) / (control.size - 1)
    uneven = np.flatnonzero(np.abs(steps - nominal) > STEP_TOLERANCE * nominal)
    if uneven.size:
        index = uneven[0]
        raise InputError(
            f"{path} line {line_numbers[index + 1]} makes a control step of {steps[index]:.6g} V, "
            f"not {nominal:.6g} V"
        )
    return nominal


def read_origin(path):
    # Read the absolute gain of the first point
    lines = [line for line in read_lines(path) if line.strip()]
    if len(lines) != 1:
        raise InputError(f"{path} holds {len(lines)} lines, not one gain")
    try:
        origin = float(lines[0])
    except ValueError:
        raise InputError(f"{path} is not numeric: {lines[0].strip()[:60]!r}")
    if not np.isfinite(origin):
        raise InputError(f"{path} holds NaN or infinity")
    return origin


def largest_step(gain, high, low):
    # Take every step with an end inside the window
    inside = (gain <= high) & (gain >= low)
    counted = inside[:-1] | inside[1:]
    if not counted.any():
        raise InputError(f"no point lies between {low:g} and {high:g} dB")
    steps = np.abs(gain[:-1] - gain[1:])
    index = int(np.flatnonzero(counted)[np.argmax(steps[counted])])
    return steps[index], index


def at_resolution(value, resolution, decimals):
    count = int(round(value / resolution))
    # Print a zero count bare, so that a rise far below the resolution never reads as -0.000
    if count == 0:
        return "0"
    return f"{count * resolution:.{decimals}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain drop at each control step of a sweep.")
    parser.add_argument("file", help="sweep file, relative to SIGNOFF_DIR unless absolute")
    parser.add_argument("--resolution", type=float, default=0.001, help="resolution of the drops in dB")
    parser.add_argument("--points", type=int, default=41, help="control points the deck writes")
    parser.add_argument("--origin", help="file with the absolute gain of the first point, for --window")
    parser.add_argument("--window", type=float, nargs=2, metavar=("HIGH", "LOW"),
                        help="print the largest step with an end between these gains in dB")
    arguments = parser.parse_args(argv)

    try:
        resolution = arguments.resolution
        if not (np.isfinite(resolution) and resolution > 0):
            raise InputError("--resolution must be positive")
        if arguments.points < 2:
            raise InputError("--points must be at least 2")
        if (arguments.window is None) != (arguments.origin is None):
            raise InputError("--window and --origin go together")
        if arguments.window and not arguments.window[0] > arguments.window[1]:
            raise InputError("--window takes the high gain first")
        decimals = max(0, -Decimal(str(resolution)).normalize().as_tuple().exponent)

        # Read and check the sweep
        path = resolve(arguments.file)
        control, gain, line_numbers = read_sweep(path)
        if control.size != arguments.points:
            raise InputError(f"{path} holds {control.size} points, not {arguments.points}")
        step = check_steps(path, control, line_numbers)
        progress(f"read {control.size} points from {path}, {control[0]:.6g} V to {control[-1]:.6g} V "
                 f"in {step * 1e3:.6g} mV steps")

        # Round each drop to the resolution
        drops = gain[:-1] - gain[1:]
        counts = np.rint(drops / resolution).astype(int)
        worst = int(np.argmin(counts))
        progress(f"{np.count_nonzero(counts <= 0)} of {counts.size} steps show no drop at {resolution:g} dB")

        # Find the largest step inside the gain window
        if arguments.window:
            absolute = gain + read_origin(resolve(arguments.origin))
            step_db, step_index = largest_step(absolute, *arguments.window)
            progress(f"largest step inside the window is {step_db:.4g} dB after {control[step_index]:.6g}")
    except InputError as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1

    print(f"min_drop_db = {at_resolution(drops[worst], resolution, decimals)}")
    print(f"range_db = {at_resolution(gain[0] - gain[-1], resolution, decimals)}")
    print(f"worst_control = {control[worst]:.6g}")
    if arguments.window:
        print(f"max_step_db = {step_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
