# Stability bench tests

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "stability.sp"
STANDIN = ROOT / "tests" / "cases" / "stability_standin.spice"
INCLUDE = ".include $ROOT/cells/signalgain_analog.spice"
SUPPLY = ".param vdd=1.8"
ONE_THREAD = re.compile(r"^\s*(set\s+num_threads\s*=\s*1|\.options\s+num_threads\s*=\s*1)\s*$", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

# stand-in values
BASE = dict(
    instance="XDCOC",
    stage_capacitance=0.2e-12,
    fast_resistance=9.2e3,
    integrator_gain=1e5,
    injection_gm=0.3e-3,
    common_gm=10e-6,
    slow_capacitance=20e-12,
    fast_capacitance=20e-12,
)

# fixed parts of the stand-in and bench
SENSE_RESISTANCE = 460e3
INTEGRATOR_CAPACITANCE = 10e-12
STAGE_RESISTANCE = 800
OUTPUT_GAIN = 1.8
OUTPUT_RESISTANCE = 300
LOAD_CAPACITANCE = 2e-12
POLE_RESISTANCE = 1e3
SWITCH_RESISTANCE = 1.0
COMMON_CAPACITANCE = 1e-12
COMMON_CONDUCTANCE = 1e-9

# tolerances, far inside a factor of 2 or a sign
CROSSOVER_TOLERANCE = 0.01
MARGIN_TOLERANCE_DEG = 0.5

FREQUENCY = np.logspace(-2, 9, 200001)
OFFSET_FIGURES = ("loop_pm_deg", "loop_ugf_khz", "fast_pm_deg", "fast_ugf_khz")
COMMON_FIGURES = ("cmfb_pm_deg", "cmfb_ugf_mhz")


class Run:
    def __init__(self, result):
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr
        self.figures = {}
        self.blanks = []
        for line in self.output.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match.groups()
            try:
                self.figures[name] = float(value)
            except ValueError:
                self.blanks.append(name)
        self.errors = [line for line in self.output.splitlines() if "error" in line.lower()]
        self.failed = self.returncode != 0 or bool(self.errors)


def run_bench(tmp_path, name, **changes):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"

    # Put the stand-in in place of the analog top
    bench = BENCH.read_text()
    assert INCLUDE in bench, "the bench no longer includes the analog top as expected"
    assert ONE_THREAD.search(bench), "the bench does not set num_threads=1"
    standin = STANDIN.read_text()
    for key, value in dict(BASE, **changes).items():
        placeholder = "{%s}" % key
        assert placeholder in standin, f"the stand-in has no {placeholder}"
        standin = standin.replace(placeholder, str(value))
    left = re.findall(r"\{\w+\}", standin)
    assert not left, f"the stand-in has placeholders without a value {left}"
    deck = tmp_path / f"{name}.sp"
    deck.write_text(bench.replace(INCLUDE, SUPPLY + "\n" + standin))

    # Run ngspice in batch mode
    print(f"case {name} running ngspice -b {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    run = Run(result)
    (tmp_path / f"{name}.log").write_text(run.output)
    assert "Circuit: signalgain loop stability" in run.output, "ngspice did not load the deck"
    print(f"case {name} exit {run.returncode}, {len(run.errors)} error lines, figures {run.figures}", flush=True)
    return run


def offset_loop(values, fast):
    sense = SENSE_RESISTANCE
    if fast:
        sense = 1 / (1 / SENSE_RESISTANCE + 1 / values["fast_resistance"])
    s = 2j * np.pi * FREQUENCY
    gain = values["integrator_gain"]
    stage = STAGE_RESISTANCE / (1 + s * STAGE_RESISTANCE * values["stage_capacitance"])
    integrator = 1 + s * sense * INTEGRATOR_CAPACITANCE * (1 + gain)
    miller = s * INTEGRATOR_CAPACITANCE * (1 + gain) / integrator
    load = 1 + OUTPUT_RESISTANCE * (s * LOAD_CAPACITANCE + miller)
    return stage * values["injection_gm"] * gain * 2 * OUTPUT_GAIN / (integrator * load)


def common_mode_loop(values, fast):
    capacitance = values["fast_capacitance" if fast else "slow_capacitance"]
    s = 2j * np.pi * FREQUENCY
    amplifier = values["common_gm"] / (s * COMMON_CAPACITANCE + COMMON_CONDUCTANCE)
    pole = (1 + s * SWITCH_RESISTANCE * capacitance) / (1 + s * (POLE_RESISTANCE + SWITCH_RESISTANCE) * capacitance)
    return amplifier * pole


def crossover(gain):
    # Take the last fall through unity, as the bench does
    magnitude = np.abs(gain)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    assert falls.size, "the analytic loop never falls through unity"
    index = falls[-1] + 1
    return FREQUENCY[index], 180 + np.degrees(np.angle(gain[index]))


def check_figures(run, crossover_name, crossover_value, margin_name, margin_value):
    print(f"  {crossover_name} expected {crossover_value:.5g}, measured {run.figures.get(crossover_name)}")
    print(f"  {margin_name} expected {margin_value:.3f}, measured {run.figures.get(margin_name)}")
    assert crossover_name in run.figures and margin_name in run.figures
    assert run.figures[crossover_name] == pytest.approx(crossover_value, rel=CROSSOVER_TOLERANCE)
    assert run.figures[margin_name] == pytest.approx(margin_value, abs=MARGIN_TOLERANCE_DEG)


@pytest.mark.parametrize(
    ("changes", "worse"),
    [
        # make each mode in turn the worse common-mode loop
        pytest.param(dict(slow_capacitance=60e-12), "slow", id="slow_worse"),
        pytest.param(dict(fast_capacitance=60e-12), "fast", id="fast_worse"),
        # halve the offset crossover
        pytest.param(dict(injection_gm=0.15e-3), None, id="half_gain"),
        # put a pole near the offset crossover, well below 90 degrees
        pytest.param(dict(stage_capacitance=6.6e-9), None, id="stage_pole"),
    ],
)
def test_known_answer(tmp_path, request, changes, worse):
    values = dict(BASE, **changes)
    run = run_bench(tmp_path, request.node.callspec.id, **changes)
    assert run.returncode == 0 and not run.errors, "\n".join(run.errors)
    assert not run.blanks, f"figures printed without a value {run.blanks}"

    # Check the offset loop in each mode
    for fast, margin_name, crossover_name in ((False, "loop_pm_deg", "loop_ugf_khz"), (True, "fast_pm_deg", "fast_ugf_khz")):
        frequency, margin = crossover(offset_loop(values, fast))
        check_figures(run, crossover_name, frequency / 1e3, margin_name, margin)

    # Check the common-mode loop in its worse mode
    modes = {mode: crossover(common_mode_loop(values, mode == "fast")) for mode in ("slow", "fast")}
    if worse:
        other = "fast" if worse == "slow" else "slow"
        assert modes[other][1] - modes[worse][1] > 10 * MARGIN_TOLERANCE_DEG, "the case does not separate the modes"
    frequency, margin = min(modes.values(), key=lambda pair: pair[1])
    check_figures(run, "cmfb_ugf_mhz", frequency / 1e6, "cmfb_pm_deg", margin)


@pytest.mark.parametrize(
    ("changes", "names"),
    [
        pytest.param(dict(injection_gm=-0.3e-3), OFFSET_FIGURES, id="swapped_sign"),
        pytest.param(dict(common_gm=-10e-6), COMMON_FIGURES, id="swapped_common_sign"),
        pytest.param(dict(instance="XOTHER"), None, id="renamed_instance"),
        pytest.param(dict(integrator_gain=1e-4), OFFSET_FIGURES, id="no_crossover"),
    ],
)
def test_broken_loop_gives_no_figure(tmp_path, request, changes, names):
    run = run_bench(tmp_path, request.node.callspec.id, **changes)

    # Accept a failed run or a missing figure, never a value
    watched = (set(run.figures) | set(run.blanks)) if names is None else set(names)
    printed = sorted(watched & set(run.figures))
    assert not printed, f"figures printed for a broken loop {printed}"
    blanks = sorted(watched & set(run.blanks))
    assert not blanks or run.failed, f"figures printed without a value in a run that did not fail {blanks}"
