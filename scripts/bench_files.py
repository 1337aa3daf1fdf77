# Bench output files

import os

import numpy as np


class InputError(Exception):
    pass


def resolve(name):
    if os.path.isabs(name):
        return name
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError(f"SIGNOFF_DIR is not set, so the relative name {name} can't be found")
    return os.path.join(folder, name)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.readlines()
    except OSError as error:
        raise InputError(f"can't read {path} ({error.strerror})")


def read_table(path, columns, names=None):
    # A tuple of column counts lets the first line choose, and every later line must match it
    allowed = (columns,) if isinstance(columns, int) else tuple(columns)
    if names is None:
        names = " or ".join(map(str, allowed))

    # Parse rows of finite numbers
    rows = []
    numbers = []
    for number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if rows and len(fields) != len(rows[0]):
            raise InputError(f"{path} line {number} has {len(fields)} columns, not {len(rows[0])}")
        if len(fields) not in allowed:
            raise InputError(f"{path} line {number} has {len(fields)} columns, not {names}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}")
        if not all(np.isfinite(row)):
            raise InputError(f"{path} line {number} holds NaN or infinity")
        rows.append(row)
        numbers.append(number)
    if not rows:
        raise InputError(f"{path} holds no data")
    return np.array(rows), numbers
