"""Tests of the d_cosim wrapper writer."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cosim_wrapper.py"
CASES = ROOT / "tests" / "cases"


def wrap(case, folder, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(case), str(folder), *options],
        capture_output=True, text=True, cwd=ROOT,
    )


def test_ports_keep_their_order_in_both_wrappers(tmp_path):
    result = wrap(CASES / "seq_two_cells.v", tmp_path, "--no-compile")
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # The SPICE ports follow the module, and each vector starts at its top bit
    spice = (tmp_path / "seq_pair_cosim.spice").read_text().splitlines()
    assert spice[1] == ".subckt seq_pair_cosim VDD VSS CLK EN Q"
    assert "Ainputs [CLK EN] [d_CLK d_EN] input_bridge" in spice
    assert "Alogic [d_CLK d_EN] [d_Q d_cosim_loaded] null logic_model" in spice
    assert "Xbuffer_Q a_Q VSS VSS VDD VDD Q sky130_fd_sc_hd__buf_2" in spice
    verilog = (tmp_path / "seq_pair_cosim.v").read_text()
    assert ".CLK(inputs[1])" in verilog
    assert ".EN(inputs[0])" in verilog
    assert ".Q(outputs[1])" in verilog
    assert "output wire [1:0] outputs" in verilog


def test_loaded_flag_takes_the_last_output(tmp_path):
    result = wrap(CASES / "seq_two_cells.v", tmp_path, "--no-compile")
    assert result.returncode == 0, result.stderr

    # Only a running image drives the flag, and its bridge reads 0 V while it is unknown
    spice = (tmp_path / "seq_pair_cosim.spice").read_text().splitlines()
    assert "Aloaded [d_cosim_loaded] [cosim_loaded] loaded_bridge" in spice
    assert ".model loaded_bridge dac_bridge out_low=0 out_high=1 out_undef=0" in spice
    assert "    assign outputs[0] = 1'b1;" in (tmp_path / "seq_pair_cosim.v").read_text().splitlines()


def test_image_is_named_in_lower_case_relative_to_the_run(tmp_path):
    case = tmp_path / "Mixed.v"
    case.write_text("module MixedCase(A, Y);\n  input A;\n  output Y;\n  assign Y = A;\nendmodule\n")
    folder = tmp_path / "Build"
    result = wrap(case, folder, "--no-compile")
    assert result.returncode == 0, result.stderr
    model = [line for line in (folder / "MixedCase_cosim.spice").read_text().splitlines() if "sim_args" in line]
    assert model == ['.model logic_model d_cosim simulation="ivlng" sim_args=["mixedcase.vvp"]']


def test_port_named_as_the_flag_fails(tmp_path):
    case = tmp_path / "flag.v"
    case.write_text("module flag(A, COSIM_LOADED);\n  input A;\n  output COSIM_LOADED;\n"
                    "  assign COSIM_LOADED = A;\nendmodule\n")
    result = wrap(case, tmp_path, "--no-compile")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (tmp_path / "flag_cosim.spice").exists()


def test_escaped_bus_bit_keeps_its_name(tmp_path):
    case = tmp_path / "bus.v"
    case.write_text("module bus(A, \\Y[1] , \\Y[0] );\n  input A;\n  output \\Y[1] ;\n  output \\Y[0] ;\n"
                    "  assign \\Y[1] = A;\n  assign \\Y[0] = A;\nendmodule\n")
    result = wrap(case, tmp_path, "--no-compile")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    verilog = (tmp_path / "bus_cosim.v").read_text()
    assert ".\\Y[1] (outputs[2])" in verilog
    assert ".\\Y[0] (outputs[1])" in verilog
    assert ".subckt bus_cosim VDD VSS A Y_1_ Y_0_" in (tmp_path / "bus_cosim.spice").read_text()


def test_garbled_netlist_fails(tmp_path):
    result = wrap(CASES / "seq_garbled.v", tmp_path, "--no-compile")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (tmp_path / "seq_garbled_cosim.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = wrap(tmp_path / "absent.v", tmp_path, "--no-compile")
    assert result.returncode != 0
    assert "error" in result.stderr
