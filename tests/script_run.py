# Script runner for the tests

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(name, *arguments, signoff_dir=None, convert=str):
    # Run a script as a bench's post step would, and read back its figures
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )
    figures = {}
    for line in result.stdout.splitlines():
        figure, _, value = line.partition(" = ")
        figures[figure] = convert(value)
    return result, figures
