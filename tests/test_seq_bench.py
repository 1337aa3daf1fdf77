# Logic bench script tests

import re
import sys
from pathlib import Path

import pytest

from script_run import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_bench  # noqa: E402

PARAMETERS = seq_bench.MODULES["agc_ctrl"]

CLEAN = (CASES / "seq_bench_clean.txt").read_text()
CLEAN_SUMMARY = "seq_bench summary: failures=0 unknowns=0 cases=203"


def run(*logs, signoff_dir=None):
    arguments = [item for log in logs for item in ("--log", log)]
    return run_script("seq_bench.py", *arguments, signoff_dir=signoff_dir)


def write_log(path, summary_lines):
    # Put the given summary lines in place of the clean run's summary
    text = CLEAN.replace(CLEAN_SUMMARY + "\n", "".join(line + "\n" for line in summary_lines))
    path.write_text(text)
    return path


def test_clean_run():
    result, figures = run(CASES / "seq_bench_clean.txt")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "0", "unknowns": "0"}


def test_known_counts():
    result, figures = run(CASES / "seq_bench_counts.txt")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "6", "unknowns": "3"}


def test_swapped_counts_are_told_apart(tmp_path):
    # Give each figure the other's value, then the original order
    for failures, unknowns in ((3, 6), (6, 3)):
        log = write_log(tmp_path / "run.log",
                        [f"seq_bench summary: failures={failures} unknowns={unknowns} cases=203"])
        result, figures = run(log)
        assert result.returncode == 0, result.stderr
        assert figures == {"failures": str(failures), "unknowns": str(unknowns)}


def test_two_runs_add_up(tmp_path):
    rtl = write_log(tmp_path / "rtl.log", ["seq_bench summary: failures=4 unknowns=1 cases=203"])
    netlist = write_log(tmp_path / "netlist.log", ["seq_bench summary: failures=2 unknowns=0 cases=139"])
    result, figures = run(rtl, netlist)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "6", "unknowns": "1"}


def test_relative_name_uses_signoff_dir(tmp_path):
    write_log(tmp_path / "rtl.log", ["seq_bench summary: failures=2 unknowns=5 cases=203"])
    result, figures = run("rtl.log", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "2", "unknowns": "5"}


@pytest.mark.parametrize(
    ("case", "message"),
    [
        ("seq_bench_no_summary.txt", "no testbench summary"),
        ("seq_bench_garbled.txt", "line 7 is a garbled summary"),
        ("seq_bench_cycle_limit.txt", "line 4: the testbench stopped at its cycle limit"),
        ("seq_bench_absent.txt", "can't read"),
    ],
)
def test_bad_log_fails(case, message):
    result, figures = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_duplicated_summary_fails(tmp_path):
    log = write_log(tmp_path / "run.log", [CLEAN_SUMMARY, CLEAN_SUMMARY])
    result, figures = run(log)
    assert result.returncode != 0
    assert "2 summaries, on lines 7, 8" in result.stderr
    assert figures == {}


@pytest.mark.parametrize(
    "summary",
    [
        "seq_bench summary: failures=0 unknowns=0",
        "seq_bench summary: failures=-1 unknowns=0 cases=203",
        "seq_bench summary: failures=0 unknowns=0 cases=203 extra",
        "seq_bench summary: unknowns=0 failures=0 cases=203",
    ],
)
def test_malformed_summary_fails(tmp_path, summary):
    result, figures = run(write_log(tmp_path / "run.log", [summary]))
    assert result.returncode != 0
    assert "garbled summary" in result.stderr
    assert figures == {}


def test_no_cases_fails(tmp_path):
    result, figures = run(write_log(tmp_path / "run.log", ["seq_bench summary: failures=0 unknowns=0 cases=0"]))
    assert result.returncode != 0
    assert "no cases" in result.stderr


def test_one_bad_run_fails_both(tmp_path):
    netlist = write_log(tmp_path / "netlist.log", [])
    result, figures = run(CASES / "seq_bench_clean.txt", netlist)
    assert result.returncode != 0
    assert "no testbench summary" in result.stderr
    assert figures == {}


def test_empty_log_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("")
    result, figures = run(log)
    assert result.returncode != 0
    assert "no testbench summary" in result.stderr


def test_relative_name_without_signoff_dir_fails():
    result, figures = run("rtl.log")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_run_without_signoff_dir_fails():
    result, figures = run_script("seq_bench.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert figures == {}


def test_run_with_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result, figures = run_script("seq_bench.py", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "the kit has no" in result.stderr
    assert figures == {}


def test_both_modules_add_up(tmp_path):
    # Sum the sequencer's and the controller's runs on the RTL and the netlist
    logs = [write_log(tmp_path / "wake_seq_rtl.log", ["seq_bench summary: failures=1 unknowns=0 cases=203"]),
            CASES / "agc_bench_clean.txt",
            write_log(tmp_path / "wake_seq_netlist.log", ["seq_bench summary: failures=0 unknowns=2 cases=139"]),
            tmp_path / "agc_ctrl_netlist.log"]
    text = (CASES / "agc_bench_clean.txt").read_text()
    logs[3].write_text(text.replace("failures=0 unknowns=0 cases=36", "failures=4 unknowns=8 cases=36"))
    result, figures = run(*logs)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "5", "unknowns": "10"}


def test_controller_without_parameters_fails():
    result, figures = run(CASES / "seq_bench_clean.txt", CASES / "agc_bench_no_parameters.txt")
    assert result.returncode != 0
    assert "no testbench summary" in result.stderr
    assert figures == {}


def test_parameters_read_from_rtl():
    values = seq_bench.read_parameters(CASES / "agc_parameters.sv", PARAMETERS)
    assert values == {"WINDOW": 6, "CLEAR_CYCLES": 2, "MAX_SHIFT": 3, "DECAY_WINDOWS": 12, "IDLE_WINDOWS": 5,
                      "SETTLE_CYCLES": 3, "SETTLE_MIN_STEP": 4}


def test_project_rtl_has_the_parameters():
    values = seq_bench.read_parameters(ROOT / "rtl" / "agc_ctrl.sv", PARAMETERS)
    assert list(values) == PARAMETERS
    assert all(value > 0 for value in values.values())


@pytest.mark.parametrize(
    ("edit", "message"),
    [
        (("localparam DECAY_WINDOWS=12;", ""), "has no localparam DECAY_WINDOWS"),
        (("MAX_SHIFT = 3;", "MAX_SHIFT = 3;\n    localparam int MAX_SHIFT = 4;"), "MAX_SHIFT twice"),
        (("WINDOW = 6;", "WINDOW = 2 * 3;"), "WINDOW to '2 * 3', not a number"),
        (("WINDOW = 6;", "WINDOW = -6;"), "not a number"),
    ],
)
def test_bad_parameters_fail(tmp_path, edit, message):
    text = (CASES / "agc_parameters.sv").read_text()
    assert text.count(edit[0]) == 1
    path = tmp_path / "agc_ctrl.sv"
    path.write_text(text.replace(*edit))
    with pytest.raises(seq_bench.InputError, match=re.escape(message)):
        seq_bench.read_parameters(path, PARAMETERS)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(seq_bench.InputError, match="can't read"):
        seq_bench.read_parameters(tmp_path / "agc_ctrl.sv", PARAMETERS)
