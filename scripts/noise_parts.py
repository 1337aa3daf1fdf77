# Input-referred noise of resistor groups

import argparse
import re
import sys

import numpy as np

from bench_files import InputError, read_lines, resolve

# Each resistor's total, not its 1/f and thermal parts
RESISTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.(?P<element>r[^.]*)$")
PARTS = ("_1overf", "_thermal")


def progress(message):
    print(f"noise_parts: {message}", file=sys.stderr, flush=True)


def header_number(path, lines, key):
    for line in lines:
        if line.startswith(key):
            try:
                return int(line.split(":", 1)[1])
            except ValueError:
                raise InputError(f"{path}: the line {key!r} holds no whole number")
    raise InputError(f"{path} has no {key!r} line")


def read_raw(path):
    lines = read_lines(path)

    # Read the header of an ASCII raw file
    count = header_number(path, lines, "No. Variables:")
    points = header_number(path, lines, "No. Points:")
    if points != 1:
        raise InputError(f"{path} holds {points} points, not one frequency")
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Variables:")) + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:")) + 1
    except StopIteration:
        raise InputError(f"{path} has no Variables or Values section")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise InputError(f"{path}: the variable line {line.strip()!r} is garbled")
        names.append(fields[1])

    # Read one value for each variable
    values = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise InputError(f"{path}: the value line {line.strip()[:60]!r} is not numeric")
    if len(names) != count or len(values) != count:
        raise InputError(f"{path} lists {len(names)} variables and {len(values)} values, not {count}")
    if not all(np.isfinite(values)):
        raise InputError(f"{path} holds NaN or infinity")
    return dict(zip(names, values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of groups of resistors.")
    parser.add_argument("file", help="ASCII raw file of the noise plot, relative to SIGNOFF_DIR unless absolute")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="resistors whose instance path matches REGEX; printed as NAME_nv")
    arguments = parser.parse_args(argv)

    try:
        groups = []
        for entry in arguments.group:
            name, separator, pattern = entry.partition("=")
            if not separator or not name or not pattern:
                raise InputError(f"--group {entry!r} is not NAME=REGEX")
            groups.append((name, re.compile(pattern)))
        if not groups:
            raise InputError("no --group given")

        # Read the plot and its gain
        path = resolve(arguments.file)
        vectors = read_raw(path)
        for name in ("inoise_spectrum", "onoise_spectrum"):
            if name not in vectors:
                raise InputError(f"{path} has no {name}")
        if vectors["inoise_spectrum"] <= 0:
            raise InputError(f"{path} has no input noise to refer to")
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]

        # Collect each resistor's total output noise
        resistors = {}
        for name, value in vectors.items():
            match = RESISTOR.match(name)
            if match and not match["element"].endswith(PARTS):
                resistors[f"{match['path']}.{match['element']}"] = value
        progress(f"read {len(resistors)} resistors from {path}, gain {gain:.4g}")

        # Sum each group in power and refer it to the input
        results = []
        for name, pattern in groups:
            members = [value for resistor, value in resistors.items() if pattern.search(resistor)]
            if not members:
                raise InputError(f"group {name} matches no resistor")
            total = np.sqrt(np.sum(np.square(members))) / gain
            progress(f"{name}: {len(members)} resistors")
            results.append((name, total))
    except InputError as error:
        print(f"noise_parts: error: {error}", file=sys.stderr)
        return 1

    for name, total in results:
        print(f"{name}_nv = {total * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
