# Macro view script tests

import re

import pytest

from script_run import ROOT, run_script

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "layout"


def run(lef, spice, *arguments):
    return run_script("macro_views.py", lef, "--macro", *arguments, "--spice", spice)[0]


def verilog_ports(path):
    text = path.read_text()
    return re.findall(r"^\s*(input|output|inout)\s+(\w+),?\s*$", text, flags=re.MULTILINE)


def test_small_macro(tmp_path):
    view = tmp_path / "small.v"
    result = run(CASES / "macro_small.lef", CASES / "macro_small.spice", "small", "--out", view)
    assert result.returncode == 0, result.stderr
    assert verilog_ports(view) == [("inout", "VDD"), ("input", "A"), ("output", "Y")]


def test_port_missing_from_lef():
    result = run(CASES / "macro_small.lef", CASES / "macro_extra_port.spice", "small")
    assert result.returncode == 1
    assert "missing from the LEF ['Z']" in result.stderr


@pytest.mark.parametrize("lef, message", [
    ("macro_no_direction.lef", "PIN A has no INPUT, OUTPUT or INOUT direction"),
    ("macro_unclosed.lef", "no complete MACRO small"),
    ("macro_absent.lef", "can't read"),
])
def test_bad_lef_fails(lef, message):
    result = run(CASES / lef, CASES / "macro_small.spice", "small")
    assert result.returncode == 1
    assert message in result.stderr


def test_built_views_match_spice_top():
    # Compare the views that make layout built with the SPICE top's ports
    lef = BUILT / "signalgain.lef"
    view = BUILT / "signalgain.v"
    assert lef.is_file() and view.is_file(), "run make layout first"
    result = run(lef, ROOT / "cells" / "signalgain.spice", "signalgain")
    assert result.returncode == 0, result.stderr
    spice = (ROOT / "cells" / "signalgain.spice").read_text()
    header = re.search(r"^\.subckt signalgain (.*?)\n(?!\+)", spice, flags=re.MULTILINE | re.DOTALL).group(1)
    ports = header.replace("\n+", " ").split()
    assert sorted(name for _, name in verilog_ports(view)) == sorted(ports)
