# Model parameters from block simulations

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from signalgain import finger_current

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MISMATCH_COPIES = 40
FIT_CURRENT_A = (1e-9, 40e-6)


class SimulationError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Simulation runs

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"can't read {path}")
        (self.folder / ".spiceinit").write_text(SPICE_INIT)

    def run(self, name, parameters=None, text=None, header=None):
        # Put the corner's models and cells under the deck's title line
        lines = (text if text is not None else (DECKS / f"{name}.sp").read_text()).splitlines()
        deck = [lines[0], f".include {header or self.header}", f".include {self.netlist}"]
        deck += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
        deck += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
        (self.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        progress(f"simulating {name}")
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True,
        )
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
        if result.returncode != 0 or errors:
            raise SimulationError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {result.returncode}'})")

    def table(self, name, columns=None):
        path = self.folder / name
        try:
            data = np.loadtxt(path, ndmin=2, comments="*")
        except (OSError, ValueError) as error:
            raise SimulationError(f"can't read {path} ({error})")
        if data.size == 0 or (columns and data.shape[1] != columns) or not np.all(np.isfinite(data)):
            raise SimulationError(f"{path} is empty, garbled or holds NaN")
        return data

    def values(self, name):
        path = self.folder / name
        values = {}
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise SimulationError(f"can't read {path} ({error.strerror})")
        for line in lines:
            fields = line.split()
            try:
                values[fields[0]] = float(fields[1])
            except (IndexError, ValueError):
                raise SimulationError(f"{path}: can't read {line.strip()!r}")
            if not math.isfinite(values[fields[0]]):
                raise SimulationError(f"{path}: {fields[0]} is not finite")
        return values


# Small-signal helpers

def complex_column(table, column):
    return table[:, column] + 1j * table[:, column + 1]


def at_frequency(table, frequency, column):
    rows = np.flatnonzero(np.isclose(table[:, 0], frequency, rtol=1e-6))
    if rows.size != 1:
        raise SimulationError(f"no single row at {frequency:g} Hz")
    return complex_column(table, column)[rows[0]]


def capacitance(admittance, frequency):
    return admittance.imag / (2 * math.pi * frequency)


# Device law fit

def fit_pair_law(gate, source, current, temp_c):
    # Fit the all-region law on the log of the current (Levenberg-Marquardt)
    keep = (current > FIT_CURRENT_A[0]) & (current < FIT_CURRENT_A[1])
    gate, source, current = gate[keep], source[keep], current[keep]
    names = ["specific_current_a", "threshold_v", "slope", "body"]
    values = np.array([2e-5, 0.3, 1.4, 0.1])

    def residual(trial):
        return np.log(finger_current(dict(zip(names, trial)), gate, source, temp_c)) - np.log(current)

    damping = 1e-3
    error = residual(values)
    for _ in range(300):
        jacobian = np.empty((error.size, values.size))
        for index in range(values.size):
            shifted = values.copy()
            shifted[index] += 1e-6 * max(abs(values[index]), 1e-3)
            jacobian[:, index] = (residual(shifted) - error) / (shifted[index] - values[index])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = values + step
        trial_error = residual(trial)
        if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
            values, error, damping = trial, trial_error, damping * 0.3
        else:
            damping *= 10
    spread = float(np.sqrt(np.mean(error ** 2)))
    if spread > 0.15:
        raise SimulationError(f"the pair law fits the device sweep to only {spread:.2f} in log current")
    return dict(zip(names, values.tolist())), spread


# Mismatch of single devices

MISMATCH_DEVICES = {
    "stage_pair": ("0 s{index}", "s{index} s{index} 0 0 sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4"),
    "ota_pair": ("s{index} 0", "s{index} s{index} 0 0 sky130_fd_pr__pfet_01v8_lvt W=120 L=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06"),
    "ota_load": ("0 s{index}", "s{index} s{index} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16"),
}


def mismatch_deck(device, current, copies):
    # Bias copies of one device as diodes at its operating current
    source_nodes, device_line = MISMATCH_DEVICES[device]
    lines = [f"Model block: {device} copies"]
    for index in range(copies):
        lines.append(f"I{index} {source_nodes.format(index=index)} {current:.6g}")
        lines.append(f"X{index} {device_line.format(index=index)}")
    lines += [".control", "set num_threads=1", "op", f"echo \"* {device}\" > {device}.txt"]
    lines += [f"echo \"$&v(s{index})\" >> {device}.txt" for index in range(copies)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def mismatch_header(runner):
    text = runner.header.read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise SimulationError(f"{runner.header} does not set MC_MM_SWITCH, so mismatch can't be switched on")
    path = runner.folder / "mismatch_header.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    return path


def device_sigma(runner, device, current):
    # Spread of the gate voltage over copies, and the nominal gm from a 1% step
    runner.run(f"{device}_mismatch", text=mismatch_deck(device, current, MISMATCH_COPIES), header=mismatch_header(runner))
    spread = runner.table(f"{device}.txt", 1)[:, 0]
    if spread.size != MISMATCH_COPIES:
        raise SimulationError(f"{device}: {spread.size} copies read, not {MISMATCH_COPIES}")
    gates = []
    for scale in (1.0, 1.01):
        runner.run(f"{device}_nominal", text=mismatch_deck(device, current * scale, 1))
        gates.append(runner.table(f"{device}.txt", 1)[0, 0])
    transconductance = 0.01 * current / abs(gates[1] - gates[0])
    return float(np.std(spread, ddof=1)), transconductance


# Wire loads of the level above

def wire_loads(path=ROOT / "cells" / "signalgain_analog.spice"):
    loads = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(CW\w+)\s+\S+\s+\S+\s+([\d.]+)([fpnum]?)\s*$", line, re.I)
        if match:
            loads[match.group(1).upper()] = float(match.group(2)) * SUFFIX.get(match.group(3).lower(), 1)
    try:
        return {"input_f": loads["CWINP"], "stage_f": loads["CWVP"], "post_f": loads["CWAP"], "output_f": loads["CWOUTP"]}
    except KeyError as error:
        raise SimulationError(f"{path} has no wire load {error.args[0]}")


# Blocks

def amplifier(runner, name, parameters):
    # Read a post-amplifier or buffer deck: gain, admittances, noise and the large-signal curve
    runner.run(name, parameters)
    small = runner.table(f"{name}_ac.txt", 9)
    curve = runner.table(f"{name}_dc.txt", 2)
    output = 1 / -at_frequency(small, 1e6, 7)
    return {
        "output_cm": runner.values(f"{name}_op.txt")["output_cm"],
        "output_s": output.real,
        "common": {
            "gain": abs(at_frequency(small, 1e6, 1)),
            "input_f": capacitance(-at_frequency(small, 1e8, 4), 1e8),
            "output_f": capacitance(1 / -at_frequency(small, 1e8, 7), 1e8),
            "input_noise_v": runner.values(f"{name}_noise.txt")["output_noise"] / abs(at_frequency(small, 1e7, 1)),
            "curve_in_v": curve[:, 0].tolist(), "curve_out_v": curve[:, 1].tolist(),
        },
    }


def characterise(runner, temp_c, vdd, input_cm=0.9, source_ohm=100.0, load_f=2e-12):
    four_kt = 4 * 1.380649e-23 * (temp_c + 273.15)

    # Bias the sinks from the bias generator alone
    runner.run("bias", {"vdd": vdd})
    bias = runner.values("bias.txt")

    # Measure the gain stage alone
    runner.run("vga", {"vdd": vdd, "vnbias": bias["vnbias"], "vcm_in": input_cm})
    operating = runner.values("vga_op.txt")
    sweep = runner.table("vga_tail.txt", 6)
    tail_voltage, tail_total = sweep[:, 1], sweep[:, 3]
    tail_slope = np.polyfit(tail_voltage - tail_voltage[0], tail_total, 1)[0]
    tail = -operating["tail_current"]
    load_ohm = (vdd - operating["output_cm"]) / (tail / 2)
    forward = runner.table("vga_forward.txt", 6)
    output = runner.table("vga_output.txt", 3)
    stage_output = 1 / -at_frequency(output, 1e6, 1)
    stage_output_fast = 1 / -at_frequency(output, 1e8, 1)
    stage_input = -at_frequency(forward, 1e8, 4) / 0.5
    stage_gain_block = abs(at_frequency(forward, 1e6, 1))
    stage_noise = runner.values("vga_noise.txt")["output_noise"] / abs(at_frequency(forward, 1e7, 1))
    block_gm = stage_gain_block * stage_output.real
    noise_factor = (stage_noise ** 2 - 2 * four_kt / load_ohm / block_gm ** 2) * block_gm / (2 * four_kt)

    # Find the injection current, then the stage common mode in the circuit
    loop_parameters = {
        "vdd": vdd, "vnbias": bias["vnbias"], "vpbias": bias["vpbias"],
        "vcm_stage": operating["output_cm"], "vcm_sense": vdd / 3,
    }
    runner.run("dcoc", loop_parameters)
    injection = runner.values("dcoc_op.txt")["injection_current"]
    stage_cm = vdd - load_ohm * (tail / 2 + injection)

    # Sweep one finger of the pair devices at that drain voltage
    runner.run("device", {"vd_pair": stage_cm})
    device = runner.table("device.txt", 2)
    sources = np.repeat(np.arange(0.1, 0.95, 0.2), device.shape[0] // 5)
    if sources.size != device.shape[0]:
        raise SimulationError("device.txt does not hold five equal sweeps")
    law, law_spread = fit_pair_law(device[:, 0], sources, device[:, 1], temp_c)

    # Measure the post-amplifier and the buffer alone at their input common modes
    post = amplifier(runner, "post", {"vdd": vdd, "vnbias": bias["vnbias"], "vcm_stage": stage_cm})
    buffer = amplifier(runner, "buffer", {"vdd": vdd, "vnbias": bias["vnbias"], "vcm_post": post["output_cm"]})

    # Measure the loop alone at the circuit's common modes
    loop_parameters.update(vcm_stage=stage_cm, vcm_sense=buffer["output_cm"])
    runner.run("dcoc", loop_parameters)
    loop_dc = runner.table("dcoc_dc.txt", 2)
    loop_output = runner.table("dcoc_output.txt", 3)
    middle = loop_dc.shape[0] // 2
    loop_gm = (loop_dc[middle + 1, 1] - loop_dc[middle - 1, 1]) / (loop_dc[middle + 1, 0] - loop_dc[middle - 1, 0])
    loop_noise = runner.values("dcoc_noise.txt")["noise_current"]

    # Take the offset of the gain stage pair and the integrator from copies under mismatch
    stage_sigma, _ = device_sigma(runner, "stage_pair", tail / 2)
    pair_sigma, pair_gm = device_sigma(runner, "ota_pair", 10e-6)
    load_sigma, load_gm = device_sigma(runner, "ota_load", 10e-6)
    ota_sigma = math.sqrt(2 * pair_sigma ** 2 + 2 * (load_gm / pair_gm * load_sigma) ** 2)

    return {
        "conditions": {
            "temp_c": temp_c, "vdd": vdd, "input_cm_v": input_cm, "source_ohm": source_ohm, "load_f": load_f,
            "stage_cm_v": stage_cm, "post_cm_v": post["output_cm"], "output_cm_v": buffer["output_cm"],
            "vnbias_v": bias["vnbias"], "law_fit_log_rms": law_spread,
        },
        "pair_law": law,
        "stage": {
            "input_fingers": 20, "steering_fingers": 40,
            "tail_current_a": tail, "tail_reference_v": operating["tail_voltage"], "tail_conductance_s": tail_slope,
            "load_ohm": load_ohm, "output_ohm": 1 / stage_output.real,
            "output_f": capacitance(stage_output_fast, 1e8), "input_f": capacitance(stage_input, 1e8),
            "noise_factor": noise_factor,
        },
        "loop": {
            "output_s": at_frequency(loop_output, 1e6, 1).real, "output_f": capacitance(at_frequency(loop_output, 1e8, 1), 1e8),
            "noise_a": loop_noise, "transconductance_s": loop_gm,
            "ota_offset_sigma_v": ota_sigma, "pair_offset_sigma_v": math.sqrt(2) * stage_sigma,
        },
        "post": {"output_ohm": 1 / post["output_s"], **post["common"]},
        "buffer": {"output_s": buffer["output_s"], **buffer["common"]},
        "wires": wire_loads(),
    }
