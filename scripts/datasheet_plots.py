# Datasheet curves from a sign-off run

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from signalgain import ParameterError, hd3_dbc, load_parameters  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from agc_loop import period_levels  # noqa: E402
from bench_files import InputError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_085C_1v62", "ss_n40C_1v62", "ff_n40C_1v98"]
AMPLITUDES_MVPP = np.arange(100, 801, 25)
SOURCE = "transistors, every block extracted"


class PlotError(Exception):
    pass


def progress(message):
    print(f"datasheet_plots: {message}", file=sys.stderr, flush=True)


def read_table(path, columns):
    try:
        data = np.loadtxt(path, comments="*", ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"can't read {path} ({error})")
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise PlotError(f"{path} is empty, garbled or holds NaN")
    return data


def read_values(path):
    values = {}
    try:
        with open(path) as handle:
            for row in csv.DictReader(handle):
                values[(row["row"], row["where"])] = float(row["value"])
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"can't read {path} ({error})")
    return values


def new_figure():
    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    axis.grid(alpha=0.3)
    return figure, axis


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {path}")


# Curves

def plot_gain(spec, images):
    figure, axis = new_figure()
    for corner in CORNERS:
        data = read_table(spec / "model" / corner / "model_gain.txt", 3)
        line, = axis.plot(data[:, 0], data[:, 2], label=corner)
        axis.plot(data[:, 0], data[:, 1], ".", color=line.get_color(), markersize=4)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("Gain at 1 MHz (dB)")
    axis.set_title(f"Gain: model (lines), {SOURCE} (dots)", fontsize=8)
    axis.legend(fontsize=7)
    save(figure, images / "datasheet_gain.png")


def plot_response(spec, images):
    figure, axis = new_figure()
    for corner in CORNERS:
        high = read_table(spec / "ac" / corner / "ac_max.txt", 2)
        low = read_table(spec / "ac" / corner / "ac_min.txt", 2)
        line, = axis.semilogx(high[:, 0], high[:, 1], label=corner)
        axis.semilogx(low[:, 0], low[:, 1], "--", color=line.get_color())
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title(f"VCTRL 0.2 V (solid) and 1.2 V (dashed), {SOURCE}", fontsize=8)
    axis.legend(fontsize=7)
    save(figure, images / "datasheet_response.png")


def plot_hd3(spec, values, images):
    figure, axis = new_figure()
    for corner in CORNERS:
        parameters = load_parameters(spec / "model" / corner / "model_parameters.json")
        curve = [hd3_dbc(parameters, 0.2, amplitude / 1000) for amplitude in AMPLITUDES_MVPP]
        line, = axis.plot(AMPLITUDES_MVPP, curve, label=corner)
        if ("hd3", corner) not in values:
            raise PlotError(f"values.csv has no hd3 figure at {corner}")
        axis.plot([400], [values[("hd3", corner)]], "o", color=line.get_color())
    axis.axhline(-40, color="black", linewidth=0.8)
    axis.set_xlabel("Differential output (mVpp)")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title("HD3 at VCTRL 0.2 V: model, static (lines), transistors at 10 MHz (dots)", fontsize=8)
    axis.legend(fontsize=7)
    save(figure, images / "datasheet_hd3.png")


def plot_noise(spec, images):
    figure, axis = new_figure()
    for corner in CORNERS:
        data = read_table(spec / "noise" / corner / "noise_curve.txt", 2)
        axis.loglog(data[:, 0], data[:, 1] * 1e9, label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise at VCTRL 0.2 V, {SOURCE}", fontsize=8)
    axis.legend(fontsize=7)
    save(figure, images / "datasheet_noise.png")


def plot_wake(spec, images):
    figure, axis = new_figure()
    ready_axis = axis.twinx()
    for corner in CORNERS:
        data = read_table(spec / "wake" / corner / "wake_wave.txt", 6)
        shown = data[:, 0] <= 4e-6
        line, = axis.plot(data[shown, 0] * 1e6, data[shown, 1] * 1e3, label=corner)
        ready_axis.plot(data[shown, 0] * 1e6, data[shown, 3], ":", color=line.get_color())
    axis.set_ylim(-20, 20)
    axis.set_xlabel("Time (us), EN rises at 1.014 us")
    axis.set_ylabel("OUTP - OUTN (mV)")
    ready_axis.set_ylabel("READY (V), dotted")
    axis.set_title(f"Wake-up with 15 mV input offset, {SOURCE}", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, images / "datasheet_wake.png")


def plot_agc(spec, images):
    figure, axis = new_figure()
    code_axis = axis.twinx()
    for corner in CORNERS:
        folder = spec / "agc" / corner
        times = np.loadtxt(folder / "agc_times.txt", ndmin=1)
        if times.shape != (5,):
            raise PlotError(f"{folder / 'agc_times.txt'} does not hold the tone frequency and four times")
        frequency, start, rise, fall, stop = times
        data = read_table(folder / "agc_wave.txt", 11)
        vdd = float(corner.split("_")[2].replace("v", "."))
        edges, levels = period_levels(data[:, 0], data[:, 1], start, stop, 0.4 * vdd / 1.8, 1 / frequency)
        line, = axis.plot((edges + 0.5 / frequency) * 1e6, levels, label=corner)
        code = sum((data[:, 3 + bit] > vdd / 2).astype(int) << bit for bit in range(8))
        code_axis.plot(data[::50, 0] * 1e6, code[::50], ":", color=line.get_color())
    axis.axhspan(-2.5, 2.5, color="grey", alpha=0.15)
    axis.set_ylim(-20, 20)
    axis.set_xlabel(f"Time (us), input 30, 200, 30 mVpp from {start * 1e6:g}, {rise * 1e6:g}, {fall * 1e6:g} us",
                    fontsize=8)
    axis.set_ylabel("Output level against target (dB)")
    code_axis.set_ylabel("Gain code, dotted")
    axis.set_title(f"Loop mode with 15 mV input offset, {SOURCE}", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, images / "datasheet_agc.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run.")
    parser.add_argument("spec", help="the run's spec folder, holding values.csv and a folder per bench")
    parser.add_argument("images", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    spec, images = Path(arguments.spec), Path(arguments.images)
    images.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(spec / "values.csv")
        plot_gain(spec, images)
        plot_response(spec, images)
        plot_hd3(spec, values, images)
        plot_noise(spec, images)
        plot_wake(spec, images)
        plot_agc(spec, images)
    except (PlotError, ParameterError, InputError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
