# Model tests

import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import signalgain  # noqa: E402
from signalgain import ParameterError  # noqa: E402

SLOPE_VOLTAGE = 1.5 * signalgain.thermal_voltage(27.0)


@pytest.fixture
def parameters():
    return signalgain.load_parameters(CASES / "model_parameters.json")


def test_equal_gates_split_by_width(parameters):
    # Give the steering gate the input common mode, so the split follows the 20:40 fingers
    input_current, steering_current, _ = signalgain.tail_split(parameters, 0.9)
    assert input_current == pytest.approx(1e-3 / 6, rel=1e-6)
    assert steering_current == pytest.approx(2e-3 / 6, rel=1e-6)


def test_weak_inversion_split(parameters):
    # Raise the steering gate 60 mV above the inputs, deep in weak inversion
    input_current, steering_current, _ = signalgain.tail_split(parameters, 0.96)
    assert steering_current / input_current == pytest.approx(2 * math.exp(0.06 / SLOPE_VOLTAGE), rel=1e-3)


def test_maximum_gain_from_gm_and_loads(parameters):
    # Weak inversion with the steering pair off: gm = I/(n UT), gain = gm R A2 A3
    expected = 0.5e-3 / SLOPE_VOLTAGE * 1000 * 2.0 * 0.5
    assert signalgain.gain(parameters, 0.2) == pytest.approx(expected, rel=1e-3)


def test_post_gain_slip_moves_six_db(parameters):
    slipped = copy.deepcopy(parameters)
    slipped["post"]["gain"] = 4.0
    step = signalgain.gain_db(slipped, 0.2) - signalgain.gain_db(parameters, 0.2)
    assert step == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_gain_falls_with_control(parameters):
    curve = [signalgain.gain_db(parameters, 0.2 + 0.025 * step) for step in range(41)]
    assert np.all(np.diff(curve) <= 1e-9)
    assert curve[0] - curve[-1] > 40


def test_hd3_of_weak_inversion_pair(parameters):
    # A weak-inversion pair follows tanh(v / 2nUT), so HD3 = (A / 2nUT)^2 / 12 when small
    amplitude = 2e-3
    output_pp = 2 * amplitude * signalgain.gain(parameters, 0.2)
    expected = 20 * math.log10((amplitude / (2 * SLOPE_VOLTAGE)) ** 2 / 12)
    assert signalgain.hd3_dbc(parameters, 0.2, output_pp) == pytest.approx(expected, abs=0.2)


def test_dominant_pole_sets_bandwidth(parameters):
    slow = copy.deepcopy(parameters)
    slow["conditions"]["load_f"] = 1e-9
    pole = 5e-3 / (2 * math.pi * (1e-9 + 1e-13 + 4e-14))
    assert signalgain.bandwidth_hz(slow) == pytest.approx(pole, rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="can't read"):
        signalgain.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "model_parameters.json").read_text()[:300])
    with pytest.raises(ParameterError, match="not a parameter file"):
        signalgain.load_parameters(path)


@pytest.mark.parametrize("group, name, value", [
    ("stage", "load_ohm", None), ("pair_law", "slope", "1.5"), ("post", "gain", float("nan")),
])
def test_bad_parameter_fails(tmp_path, group, name, value):
    data = json.loads((CASES / "model_parameters.json").read_text())
    if value is None:
        del data[group][name]
    else:
        data[group][name] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=f"{group}.{name}"):
        signalgain.load_parameters(path)


def test_errors_split_at_minus_ten_db():
    control = [0.2, 0.4, 0.6, 0.8]
    transistors = [20.0, 0.0, -10.0, -30.0]
    model = [20.3, 0.8, -11.5, -30.2]
    errors = signalgain.gain_errors(control, transistors, model)
    assert errors["err_high_db"] == pytest.approx(0.8)
    assert errors["err_high_vctrl"] == 0.4
    assert errors["err_low_db"] == pytest.approx(1.5)
    assert errors["err_low_vctrl"] == 0.6


def test_larger_error_wins_in_both_orders():
    control = [0.2, 0.4, 0.6, 0.8]
    transistors = [20.0, 10.0, -20.0, -30.0]
    for first, second in ((0.9, 0.4), (0.4, 0.9)):
        model = [20.0 + first, 10.0 - second, -20.0 - first, -30.0 + second]
        errors = signalgain.gain_errors(control, transistors, model)
        assert errors["err_high_db"] == pytest.approx(0.9)
        assert errors["err_high_vctrl"] == (0.2 if first > second else 0.4)
        assert errors["err_low_db"] == pytest.approx(0.9)
        assert errors["err_low_vctrl"] == (0.6 if first > second else 0.8)


@pytest.mark.parametrize("transistors, model", [
    ([20.0, 10.0], [20.0, 10.0]),
    ([20.0, -20.0], [20.0, float("nan")]),
    ([20.0, -20.0], [20.0]),
])
def test_bad_curves_fail(transistors, model):
    with pytest.raises(ParameterError):
        signalgain.gain_errors([0.2, 0.4][:len(transistors)], transistors, model)


def test_bench_without_corner_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True, env=environment,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_bench_without_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    result = subprocess.run(
        [sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True, env=environment,
    )
    assert result.returncode != 0
    assert "model: can't read" in result.stderr and "absent.spice" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
