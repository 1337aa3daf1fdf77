# Port table script tests

import json
import os
import subprocess
import textwrap

from script_run import ROOT

LAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"

WRITER = textwrap.dedent("""
    import json, sys
    import klayout.db as db
    spec = json.loads(sys.argv[1])
    layout = db.Layout()
    layout.dbu = 0.001
    for name, cell in spec.items():
        top = layout.create_cell(name)
        for layer, datatype, x1, y1, x2, y2 in cell["boxes"]:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
        for text, layer, datatype, x, y in cell["labels"]:
            top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(sys.argv[2])
""")


def write_gds(path, cells):
    result = subprocess.run([LAYOUT_PYTHON, "-c", WRITER, json.dumps(cells), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def run(out, *paths):
    return subprocess.run([LAYOUT_PYTHON, str(ROOT / "scripts" / "port_table.py"), *map(str, paths),
                           "--out", str(out)], capture_output=True, text=True, cwd=ROOT)


def block(labels):
    return {"blk": {"boxes": [[68, 20, 0, 0, 10, 5]], "labels": labels}}


def test_known_ports(tmp_path):
    gds = write_gds(tmp_path / "blk.gds", block([["A", 70, 5, 2.5, 1.0], ["B", 68, 5, 7.0, 4.5]]))
    result = run(tmp_path / "ports.tcl", gds)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "ports.tcl").read_text().splitlines()
    assert "dict set bounds blk [list 0.0 0.0 10.0 5.0]" in lines
    assert "dict lappend ports {blk/A} [list 2.5 1.0 m3]" in lines
    assert "dict lappend ports {blk/B} [list 7.0 4.5 m1]" in lines


def test_repeated_port_sorted_by_height(tmp_path):
    # The lower place comes first, whichever order the labels were written in
    for order, labels in enumerate(([["VSS", 68, 5, 5.0, 2.0], ["VSS", 68, 5, 1.0, 3.0]],
                                    [["VSS", 68, 5, 1.0, 3.0], ["VSS", 68, 5, 5.0, 2.0]])):
        gds = write_gds(tmp_path / f"blk{order}.gds", block(labels))
        result = run(tmp_path / f"ports{order}.tcl", gds)
        assert result.returncode == 0, result.stderr
        lines = [line for line in (tmp_path / f"ports{order}.tcl").read_text().splitlines() if "VSS" in line]
        assert lines == ["dict lappend ports {blk/VSS} [list 5.0 2.0 m1]",
                         "dict lappend ports {blk/VSS} [list 1.0 3.0 m1]"]


def test_label_off_metal(tmp_path):
    gds = write_gds(tmp_path / "blk.gds", block([["A", 66, 20, 2.5, 1.0]]))
    result = run(tmp_path / "ports.tcl", gds)
    assert result.returncode == 1
    assert "label A lies on 66/20" in result.stderr


def test_no_labels(tmp_path):
    gds = write_gds(tmp_path / "blk.gds", block([]))
    result = run(tmp_path / "ports.tcl", gds)
    assert result.returncode == 1
    assert "has no port labels" in result.stderr


def test_two_top_cells(tmp_path):
    cells = block([["A", 70, 5, 2.5, 1.0]])
    cells["other"] = {"boxes": [[68, 20, 0, 0, 1, 1]], "labels": []}
    gds = write_gds(tmp_path / "blk.gds", cells)
    result = run(tmp_path / "ports.tcl", gds)
    assert result.returncode == 1
    assert "holds 2 top cells" in result.stderr


def test_missing_and_garbled(tmp_path):
    result = run(tmp_path / "ports.tcl", tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "is missing" in result.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    result = run(tmp_path / "ports.tcl", garbled)
    assert result.returncode == 1
    assert "can't be read" in result.stderr
    assert not (tmp_path / "ports.tcl").exists()
