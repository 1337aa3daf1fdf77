# Controller co-simulation run

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "agc_ctrl"
WRAPPER = BUILD / "agc_ctrl_cosim.spice"
DRIVEN = ("clk", "en", "ready", "agc")
HALF = 0.9


def read_wrapper():
    # Take the ports, inputs and image name from the generated subcircuit
    assert WRAPPER.is_file(), f"{WRAPPER} is missing, run make seq first"
    text = WRAPPER.read_text()
    ports = re.search(r"(?m)^\.subckt agc_ctrl_cosim (.*)$", text)[1].split()
    inputs = re.search(r"(?m)^Ainputs \[([^]]*)\]", text)[1].split()
    image = re.search(r'sim_args=\["([^"]*)"\]', text)[1]
    return ports, inputs, image


def controller_lines(ports, inputs):
    # Tie every input that the deck does not drive to ground
    nodes = {"VDD": "vdd", "VSS": "0"}
    lines = [f"Xagc {' '.join(nodes.get(port, port.lower()) for port in ports)} agc_ctrl_cosim"]
    lines += [f"V{port.lower()} {port.lower()} 0 0" for port in inputs if port.lower() not in DRIVEN]
    return "\n".join(lines)


def run_controller(tmp_path, image_source):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    ports, inputs, image = read_wrapper()
    assert image == image.lower() and "/" not in image, image
    assert set(DRIVEN) <= {port.lower() for port in inputs}

    # Link the image into a run folder whose path holds capitals, as a bench does
    folder = tmp_path / "CapitalRun" / "Controller"
    folder.mkdir(parents=True)
    if image_source is not None:
        (folder / image).symlink_to(image_source)

    deck = (CASES / "cosim_controller.sp").read_text()
    deck = deck.replace("$PDK_ROOT", pdk_root).replace("$ROOT", str(ROOT))
    deck = deck.replace("$CONTROLLER", controller_lines(ports, inputs))
    (folder / "controller.sp").write_text(deck)
    print(f"running the controller in {folder}")
    result = subprocess.run(["ngspice", "-b", "controller.sp"], capture_output=True, text=True, cwd=folder,
                            timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result, folder


def crossings(time, signal, rising):
    above = signal > HALF
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    return [time[index] for index in edges if above[index] == rising]


def test_controller_runs_from_a_folder_with_capitals(tmp_path):
    result, folder = run_controller(tmp_path, BUILD / read_wrapper()[2])
    assert result.returncode == 0
    assert "co-simulation image loaded" in result.stdout
    time, loop, clear = np.loadtxt(folder / "cosim_run.txt", unpack=True)

    # LOOP follows EN at 100 ns and stays high
    assert crossings(time, loop, True) and abs(crossings(time, loop, True)[0] - 100.5e-9) < 5e-9
    assert not crossings(time, loop, False)

    # CLEAR falls within a window of READY at 300 ns, then once a window of four cycles
    falls = crossings(time, clear, False)
    rises = [edge for edge in crossings(time, clear, True) if edge > falls[0]]
    assert len(falls) == 3 and len(rises) == 3
    assert 300e-9 < falls[0] < 700e-9
    assert np.allclose(np.diff(falls), 400e-9, atol=5e-9)
    assert np.allclose(np.diff(rises), 400e-9, atol=5e-9)

    # Every CLEAR edge follows a rising CLK edge, at 50 ns past each 100 ns
    delays = np.mod(np.array(falls + rises) - 50e-9, 100e-9)
    assert np.all(delays < 10e-9), delays


def test_missing_image_fails_the_check(tmp_path):
    result, folder = run_controller(tmp_path, tmp_path / "absent.vvp")
    assert result.returncode != 0
    assert "error: the controller's co-simulation image did not load" in result.stdout
    assert not (folder / "cosim_run.txt").exists()

