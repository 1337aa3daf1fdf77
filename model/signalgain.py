# Signalgain model

import json
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HIGH_REGION_DB = -10.0


class ParameterError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# Parameter file

REQUIRED = {
    "conditions": ["temp_c", "vdd", "input_cm_v", "source_ohm", "load_f"],
    "pair_law": ["specific_current_a", "threshold_v", "slope", "body"],
    "stage": [
        "input_fingers", "steering_fingers", "tail_current_a", "tail_reference_v", "tail_conductance_s",
        "load_ohm", "output_ohm", "output_f", "input_f", "noise_factor",
    ],
    "loop": ["output_s", "output_f", "noise_a", "transconductance_s", "ota_offset_sigma_v", "pair_offset_sigma_v"],
    "post": ["gain", "input_f", "output_ohm", "output_f", "input_noise_v", "curve_in_v", "curve_out_v"],
    "buffer": ["gain", "input_f", "output_s", "output_f", "input_noise_v", "curve_in_v", "curve_out_v"],
    "wires": ["input_f", "stage_f", "post_f", "output_f"],
}


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ParameterError(f"can't read {path} ({error.strerror})")
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not a parameter file ({error.msg}, line {error.lineno})")
    check_parameters(parameters, path)
    return parameters


def check_parameters(parameters, path="parameters"):
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path} holds no parameter groups")
    for group, names in REQUIRED.items():
        if not isinstance(parameters.get(group), dict):
            raise ParameterError(f"{path} has no group {group}")
        for name in names:
            value = parameters[group].get(name)
            values = value if isinstance(value, list) else [value]
            if not values or not all(
                isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                for item in values
            ):
                raise ParameterError(f"{path}: {group}.{name} is missing or not a finite number")
    for group in ("post", "buffer"):
        inputs, outputs = parameters[group]["curve_in_v"], parameters[group]["curve_out_v"]
        if len(inputs) < 5 or len(inputs) != len(outputs) or np.any(np.diff(inputs) <= 0):
            raise ParameterError(f"{path}: {group} curve needs rising inputs, one output each")


# Pair device law

def finger_current(law, gate, source, temp_c):
    # Forward current of the all-region law, with the threshold raised by the source voltage
    threshold = law["threshold_v"] + law["body"] * source
    overdrive = (gate - source - threshold) / (2 * law["slope"] * thermal_voltage(temp_c))
    return law["specific_current_a"] * np.logaddexp(0, overdrive) ** 2


def finger_transconductance(law, gate, source, temp_c):
    slope_voltage = law["slope"] * thermal_voltage(temp_c)
    threshold = law["threshold_v"] + law["body"] * source
    overdrive = (gate - source - threshold) / (2 * slope_voltage)
    on_share = 0.5 * (1 + np.tanh(overdrive / 2))
    return law["specific_current_a"] * np.logaddexp(0, overdrive) * on_share / slope_voltage


# Tail split

def tail_current(stage, source):
    return stage["tail_current_a"] + stage["tail_conductance_s"] * (source - stage["tail_reference_v"])


def tail_excess(parameters, gate_p, gate_n, vctrl, source):
    # Take the tail current from what the four devices on the tail carry
    law, stage = parameters["pair_law"], parameters["stage"]
    temp_c = parameters["conditions"]["temp_c"]
    inputs = stage["input_fingers"] * (
        finger_current(law, gate_p, source, temp_c) + finger_current(law, gate_n, source, temp_c)
    )
    steering = 2 * stage["steering_fingers"] * finger_current(law, vctrl, source, temp_c)
    return inputs + steering - tail_current(stage, source)


def tail_source(parameters, vctrl, gate_p=None, gate_n=None):
    # Solve the tail node so that both pairs together carry the tail current
    common = parameters["conditions"]["input_cm_v"]
    gate_p = common if gate_p is None else gate_p
    gate_n = common if gate_n is None else gate_n
    low, high = -0.5, parameters["conditions"]["vdd"]
    if tail_excess(parameters, gate_p, gate_n, vctrl, low) < 0 or tail_excess(parameters, gate_p, gate_n, vctrl, high) > 0:
        raise ParameterError(f"no tail voltage carries the tail current at vctrl = {vctrl:.3f} V")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if tail_excess(parameters, gate_p, gate_n, vctrl, middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tail_split(parameters, vctrl):
    # Return the input and steering current of one side
    law, stage = parameters["pair_law"], parameters["stage"]
    temp_c = parameters["conditions"]["temp_c"]
    source = tail_source(parameters, vctrl)
    gate = parameters["conditions"]["input_cm_v"]
    input_current = stage["input_fingers"] * finger_current(law, gate, source, temp_c)
    steering_current = stage["steering_fingers"] * finger_current(law, vctrl, source, temp_c)
    return input_current, steering_current, source


# Stage gains

def stage_output_ohm(parameters):
    return 1 / (1 / parameters["stage"]["output_ohm"] + parameters["loop"]["output_s"])


def input_transconductance(parameters, vctrl):
    law, stage = parameters["pair_law"], parameters["stage"]
    source = tail_source(parameters, vctrl)
    gate = parameters["conditions"]["input_cm_v"]
    temp_c = parameters["conditions"]["temp_c"]
    return stage["input_fingers"] * finger_transconductance(law, gate, source, temp_c)


def stage_gain(parameters, vctrl):
    return input_transconductance(parameters, vctrl) * stage_output_ohm(parameters)


def gain(parameters, vctrl):
    return stage_gain(parameters, vctrl) * parameters["post"]["gain"] * parameters["buffer"]["gain"]


def gain_db(parameters, vctrl):
    return 20 * math.log10(gain(parameters, vctrl))


# Poles and bandwidth

def poles_hz(parameters):
    stage, post, buffer = parameters["stage"], parameters["post"], parameters["buffer"]
    loop, wires = parameters["loop"], parameters["wires"]
    conditions = parameters["conditions"]
    input_node = stage["input_f"] + wires["input_f"]
    stage_node = stage["output_f"] + post["input_f"] + loop["output_f"] + wires["stage_f"]
    post_node = post["output_f"] + buffer["input_f"] + wires["post_f"]
    output_node = buffer["output_f"] + wires["output_f"] + conditions["load_f"]
    return [
        1 / (2 * math.pi * conditions["source_ohm"] * input_node),
        1 / (2 * math.pi * stage_output_ohm(parameters) * stage_node),
        1 / (2 * math.pi * post["output_ohm"] * post_node),
        buffer["output_s"] / (2 * math.pi * output_node),
    ]


def response(parameters, vctrl, frequency):
    shape = np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    for pole in poles_hz(parameters):
        shape = shape / (1 + 1j * np.asarray(frequency) / pole)
    return gain(parameters, vctrl) * shape


def bandwidth_hz(parameters):
    # Bisect the -3 dB point of the pole product on a log scale
    poles = poles_hz(parameters)
    low, high = math.log10(min(poles)) - 3, math.log10(min(poles)) + 1
    for _ in range(60):
        middle = 0.5 * (low + high)
        attenuation = np.prod([abs(1 / (1 + 1j * 10 ** middle / pole)) for pole in poles])
        if attenuation > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return 10 ** (0.5 * (low + high))


# Input-referred noise

def input_noise_v(parameters, vctrl):
    # Refer each stage's noise density to the input, in V/rtHz
    stage, loop = parameters["stage"], parameters["loop"]
    law, temp_c = parameters["pair_law"], parameters["conditions"]["temp_c"]
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    source = tail_source(parameters, vctrl)
    gm_input = input_transconductance(parameters, vctrl)
    gm_steering = stage["steering_fingers"] * finger_transconductance(law, vctrl, source, temp_c)
    first = 2 * four_kt * stage["noise_factor"] * (gm_input + gm_steering) / gm_input ** 2
    loads = 2 * four_kt / stage["load_ohm"] / gm_input ** 2
    injection = (loop["noise_a"] / gm_input) ** 2
    first_gain = stage_gain(parameters, vctrl)
    post = (parameters["post"]["input_noise_v"] / first_gain) ** 2
    buffer = (parameters["buffer"]["input_noise_v"] / (first_gain * parameters["post"]["gain"])) ** 2
    return math.sqrt(first + loads + injection + post + buffer)


# Distortion

def stage_curve(parameters, vctrl, differential):
    # Differential output of the gain stage for a static differential input
    law, stage = parameters["pair_law"], parameters["stage"]
    temp_c = parameters["conditions"]["temp_c"]
    common = parameters["conditions"]["input_cm_v"]
    output = []
    for value in np.atleast_1d(differential):
        gate_p, gate_n = common + value / 2, common - value / 2
        source = tail_source(parameters, vctrl, gate_p, gate_n)
        difference = stage["input_fingers"] * (
            finger_current(law, gate_p, source, temp_c) - finger_current(law, gate_n, source, temp_c)
        )
        output.append(difference * stage_output_ohm(parameters))
    return np.array(output)


def chain_curve(parameters, vctrl, differential):
    post, buffer = parameters["post"], parameters["buffer"]
    first = stage_curve(parameters, vctrl, differential)
    second = np.interp(first, post["curve_in_v"], post["curve_out_v"], left=np.nan, right=np.nan)
    third = np.interp(second, buffer["curve_in_v"], buffer["curve_out_v"], left=np.nan, right=np.nan)
    if np.any(np.isnan(third)):
        raise ParameterError("the signal runs past a block's measured curve")
    return third


def hd3_dbc(parameters, vctrl, output_pp=0.4, points=64):
    # Scale a sine for the output swing, then take the third harmonic
    phase = 2 * np.pi * np.arange(points) / points
    amplitude = output_pp / 2 / gain(parameters, vctrl)
    for _ in range(4):
        output = chain_curve(parameters, vctrl, amplitude * np.sin(phase))
        swing = output.max() - output.min()
        amplitude *= output_pp / swing
    output = chain_curve(parameters, vctrl, amplitude * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(output))
    return 20 * math.log10(spectrum[3] / spectrum[1])


# Offset left by the loop

def loop_gain(parameters):
    return (
        parameters["loop"]["transconductance_s"] * stage_output_ohm(parameters)
        * parameters["post"]["gain"] * parameters["buffer"]["gain"]
    )


def output_offset_sigma_v(parameters, vctrl=0.2):
    # Add the integrator's own offset to what the loop leaves of the pair offset
    loop = parameters["loop"]
    left = loop["pair_offset_sigma_v"] * gain(parameters, vctrl) / (1 + loop_gain(parameters))
    return math.sqrt(loop["ota_offset_sigma_v"] ** 2 + left ** 2)


# Agreement with the transistors

def gain_errors(vctrl, transistor_db, model_db):
    # Split the largest error at -10 dB of the transistors' gain
    vctrl, transistor_db, model_db = (np.asarray(values, dtype=float) for values in (vctrl, transistor_db, model_db))
    if not (vctrl.size and vctrl.size == transistor_db.size == model_db.size):
        raise ParameterError("the gain curves differ in length or are empty")
    if not np.all(np.isfinite(transistor_db)) or not np.all(np.isfinite(model_db)):
        raise ParameterError("a gain curve holds NaN or infinity")
    error = np.abs(model_db - transistor_db)
    high = transistor_db > HIGH_REGION_DB
    if not high.any() or high.all():
        raise ParameterError("the transistors' gain does not cross -10 dB, so one region is empty")
    worst_high = int(np.flatnonzero(high)[np.argmax(error[high])])
    worst_low = int(np.flatnonzero(~high)[np.argmax(error[~high])])
    return {
        "err_high_db": error[worst_high], "err_high_vctrl": vctrl[worst_high],
        "err_low_db": error[worst_low], "err_low_vctrl": vctrl[worst_low],
    }
