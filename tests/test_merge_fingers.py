# Finger merging script tests

from script_run import ROOT, run_script

CASES = ROOT / "tests" / "cases"


def run(netlist, out):
    return run_script("merge_fingers.py", netlist, "--out", out)[0]


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields[1:]
    return found


def test_fingers_merge_with_their_areas(tmp_path):
    out = tmp_path / "pair.spice"
    result = run(CASES / "merge_fingers_pair.spice", out)
    assert result.returncode == 0, result.stderr
    merged = devices(out)
    # X1 lists its drain and source the other way round, so its areas swap sides
    assert merged["X0"] == ["OUT", "INP", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8",
                            "ad=25", "pd=250", "as=38", "ps=380", "w=15", "l=0.5", "nf=3"]
    assert "X1" not in merged and "X3" not in merged


def test_other_gate_or_length_stays_apart(tmp_path):
    out = tmp_path / "pair.spice"
    result = run(CASES / "merge_fingers_pair.spice", out)
    assert result.returncode == 0, result.stderr
    merged = devices(out)
    assert merged["X2"][-3:] == ["w=5", "l=0.5", "nf=1"]
    assert merged["X4"][-3:] == ["w=5", "l=1", "nf=1"]
    assert merged["X5"] == ["VDD", "OUT", "sky130_fd_pr__res_generic_po", "w=1", "l=10"]
    assert "Cw0 OUT VSS 1.5e-15" in out.read_text()
    assert ".subckt pair VDD VSS INP INN OUT TAIL" in out.read_text()


def test_garbled_value_fails(tmp_path):
    result = run(CASES / "merge_fingers_garbled.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "'pd=ten' is not a number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_merged_input_fails(tmp_path):
    result = run(CASES / "merge_fingers_multi.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "already a multi-finger device" in result.stderr


def test_missing_or_empty_netlist_fails(tmp_path):
    result = run(CASES / "merge_fingers_absent.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "can't read" in result.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = run(empty, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "holds no subcircuit" in result.stderr
