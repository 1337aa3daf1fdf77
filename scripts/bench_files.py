# Bench output files

import os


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
