# Model against the transistors

import json
import os
import sys
from pathlib import Path

import numpy as np

from characterise import Runner, SimulationError, characterise, progress
from signalgain import (
    ParameterError, bandwidth_hz, check_parameters, gain_db, gain_errors, hd3_dbc, input_noise_v,
    output_offset_sigma_v,
)

CONTROL_POINTS = 41


def transistor_gain(runner):
    # Simulate the whole circuit's gain at 1 MHz against control
    runner.run("whole")
    table = runner.table("whole.txt", 2)
    expected = 0.2 + 0.025 * np.arange(CONTROL_POINTS)
    if table.shape[0] != CONTROL_POINTS or np.max(np.abs(table[:, 0] - expected)) > 1e-4:
        raise SimulationError(f"whole.txt holds {table.shape[0]} points, not the 41 control steps")
    return expected, table[:, 1]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runner = Runner(folder / "model", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        temp_c, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        # Take the parameters from the blocks alone
        parameters = characterise(runner, temp_c, vdd)
        check_parameters(parameters)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

        # Compare the gain curves
        control, transistors = transistor_gain(runner)
        model = np.array([gain_db(parameters, vctrl) for vctrl in control])
        errors = gain_errors(control, transistors, model)
        with open(folder / "model_gain.txt", "w") as handle:
            handle.write("* vctrl transistors_db model_db\n")
            for row in zip(control, transistors, model):
                handle.write("{:.3f} {:.4f} {:.4f}\n".format(*row))

        # Predict the other figures at maximum gain
        figures = {
            "err_high_db": errors["err_high_db"], "err_high_vctrl": errors["err_high_vctrl"],
            "err_low_db": errors["err_low_db"], "err_low_vctrl": errors["err_low_vctrl"],
            "gain_max_db": model[0], "gain_min_db": model[-1],
            "bw_mhz": bandwidth_hz(parameters) / 1e6,
            "noise_nv": input_noise_v(parameters, 0.2) * 1e9,
            "hd3_dbc": hd3_dbc(parameters, 0.2),
            "offset_mv": 3 * output_offset_sigma_v(parameters) * 1e3,
        }
    except (SimulationError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
