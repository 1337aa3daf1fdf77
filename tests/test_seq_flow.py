# Logic flow script tests

import sys
from pathlib import Path

import pytest

from script_run import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import seq_flow  # noqa: E402

# Flow file names and the cases that stand in for them
REPORTS = {
    "6_finish.rpt": "seq_flow_finish.rpt",
    "5_2_route.log": "seq_flow_route.log",
    "5_route_drc.rpt": "seq_flow_drc.rpt",
    "6_corner_slack.rpt": "seq_flow_slack.rpt",
}

KNOWN = {
    "violations": "11",
    "setup_slow_ns": "61.2345",
    "hold_slow_ns": "0.4321",
    "setup_fast_ns": "73.5012",
    "hold_fast_ns": "0.1234",
    "drc_markers": "2",
    "antenna_nets": "1",
    "max_slew_violations": "3",
    "max_cap_violations": "5",
    "max_fanout_violations": "0",
}

MARKER = """violation type: Short
\tsrcs: net:_07_ net:READY 
\tbbox = (40.1200, 8.6600) - (40.2600, 8.8000) on Layer met1
"""


def run(*arguments, signoff_dir=None):
    return run_script("seq_flow.py", *arguments, signoff_dir=signoff_dir)


def write_reports(folder, edits=None):
    # Copy the cases under the flow's names, replacing text that must occur once
    for name, case in REPORTS.items():
        text = (CASES / case).read_text()
        for old, new in (edits or {}).get(name, []):
            assert text.count(old) == 1, f"{old!r} is not found once in {case}"
            text = text.replace(old, new)
        (folder / name).write_text(text)
    return folder


def test_known_reports(tmp_path):
    result, figures = run("--reports", write_reports(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == KNOWN


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = write_reports(tmp_path, {"6_corner_slack.rpt": [("worst slack min 0.1234", "worst slack min -0.0512")]})
    result, figures = run("--reports", folder)
    assert result.returncode == 0, result.stderr
    assert figures["hold_fast_ns"] == "-0.0512"
    assert figures["hold_slow_ns"] == "0.4321"


def test_corners_read_in_either_order(tmp_path):
    text = (CASES / "seq_flow_slack.rpt").read_text()
    half = text.index("\n" + "=" * 74 + "\nfast")
    write_reports(tmp_path)
    (tmp_path / "6_corner_slack.rpt").write_text(text[half:] + text[:half])
    result, figures = run("--reports", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == KNOWN


def test_each_count_follows_its_section_in_both_orders(tmp_path):
    for slew, cap, fanout in ((3, 5, 0), (5, 3, 0), (0, 1, 4), (4, 0, 1)):
        folder = tmp_path / f"case_{slew}_{cap}_{fanout}"
        folder.mkdir()
        write_reports(folder, {"6_finish.rpt": [
            ("max slew violation count 3", f"max slew violation count {slew}"),
            ("max cap violation count 5", f"max cap violation count {cap}"),
            ("max fanout violation count 0", f"max fanout violation count {fanout}"),
        ]})
        result, figures = run("--reports", folder)
        assert result.returncode == 0, result.stderr
        assert figures["max_slew_violations"] == str(slew)
        assert figures["max_cap_violations"] == str(cap)
        assert figures["max_fanout_violations"] == str(fanout)
        assert figures["violations"] == str(2 + 1 + slew + cap + fanout)


def test_last_router_count_wins_in_both_orders(tmp_path):
    # Raise the first pass above the last, then the last above the first
    for first, last in ((5, 2), (1, 3)):
        folder = tmp_path / f"case_{first}_{last}"
        folder.mkdir()
        write_reports(folder, {"5_2_route.log": [
            ("Number of violations = 5.", f"Number of violations = {first}."),
            ("Number of violations = 2.", f"Number of violations = {last}."),
        ]})
        (folder / "5_route_drc.rpt").write_text(MARKER * last)
        result, figures = run("--reports", folder)
        assert result.returncode == 0, result.stderr
        assert figures["drc_markers"] == str(last)
        assert figures["violations"] == str(last + 1 + 3 + 5)


def test_last_antenna_check_wins_in_both_orders(tmp_path):
    for first, last in ((3, 1), (0, 2)):
        folder = tmp_path / f"case_{first}_{last}"
        folder.mkdir()
        write_reports(folder, {"5_2_route.log": [
            ("Found 3 net violations.", f"Found {first} net violations."),
            ("Found 1 net violations.", f"Found {last} net violations."),
        ]})
        result, figures = run("--reports", folder)
        assert result.returncode == 0, result.stderr
        assert figures["antenna_nets"] == str(last)
        assert figures["violations"] == str(2 + last + 3 + 5)


def test_clean_design_reads_zero(tmp_path):
    folder = write_reports(tmp_path, {
        "5_2_route.log": [("Number of violations = 2.", "Number of violations = 0."),
                          ("Found 1 net violations.", "Found 0 net violations.")],
        "6_finish.rpt": [("max slew violation count 3", "max slew violation count 0"),
                         ("max cap violation count 5", "max cap violation count 0")],
    })
    (folder / "5_route_drc.rpt").write_text("")
    result, figures = run("--reports", folder)
    assert result.returncode == 0, result.stderr
    assert figures["violations"] == "0"


def test_marker_file_must_match_router_count(tmp_path):
    folder = write_reports(tmp_path)
    (folder / "5_route_drc.rpt").write_text(MARKER)
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "holds 1 markers, but" in result.stderr
    assert figures == {}


def test_missing_count_section_fails(tmp_path):
    folder = write_reports(tmp_path, {"6_finish.rpt": [
        ("finish max_cap_violation_count", "finish max_cap_violations"),
    ]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "no section 'finish max_cap_violation_count'" in result.stderr
    assert figures == {}


def test_missing_corner_fails(tmp_path):
    folder = write_reports(tmp_path, {"6_corner_slack.rpt": [
        ("fast report_worst_slack -min", "typical report_worst_slack -min"),
    ]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "no section 'fast report_worst_slack -min'" in result.stderr


def test_infinite_slack_fails(tmp_path):
    folder = write_reports(tmp_path, {"6_corner_slack.rpt": [("worst slack max 61.2345", "worst slack max INF")]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "no finite slack" in result.stderr


def test_empty_slack_section_fails(tmp_path):
    folder = write_reports(tmp_path, {"6_corner_slack.rpt": [("worst slack min 0.4321\n", "")]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "holds 0 lines" in result.stderr


def test_garbled_slack_fails(tmp_path):
    folder = write_reports(tmp_path, {"6_corner_slack.rpt": [("worst slack max 73.5012", "worst slack max 73.50.12")]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "no finite slack" in result.stderr


def test_garbled_count_fails(tmp_path):
    folder = write_reports(tmp_path, {"6_finish.rpt": [("max slew violation count 3", "max slew violation count 3x")]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "is not a count" in result.stderr


def test_garbled_router_count_fails(tmp_path):
    folder = write_reports(tmp_path, {"5_2_route.log": [("Number of violations = 2.", "Number of violations = ?.")]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "DRT-0199] line that is not a count" in result.stderr


def test_unfinished_routing_fails(tmp_path):
    folder = write_reports(tmp_path, {"5_2_route.log": [("[INFO DRT-0198] Complete detail routing.\n", "")]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "does not show detailed routing complete" in result.stderr


def test_missing_antenna_check_fails(tmp_path):
    folder = write_reports(tmp_path, {"5_2_route.log": [
        ("[INFO ANT-0002] Found 3 net violations.\n", ""),
        ("[INFO ANT-0002] Found 1 net violations.\n", ""),
    ]})
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "no [INFO ANT-0002] line" in result.stderr


def test_missing_report_fails(tmp_path):
    folder = write_reports(tmp_path)
    (folder / "5_route_drc.rpt").unlink()
    result, figures = run("--reports", folder)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_flow_without_signoff_dir_fails():
    result, figures = run()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    result, figures = run(signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def test_flow_in_tracked_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    result, figures = run(signoff_dir=ROOT / "rtl")
    assert result.returncode != 0
    assert "tracked folders" in result.stderr
    assert not (ROOT / "rtl" / "seq_flow").exists()


def test_final_netlist_keeps_gates_and_latch():
    seq_flow.check_kept_cells(CASES / "seq_flow_final.v")


@pytest.mark.parametrize(
    ("old", "new", "message"),
    [
        ("sky130_fd_sc_hd__dlclkp_1 \\controller", "sky130_fd_sc_hd__dlclkp_2 \\controller",
         "holds 1 clock gates sky130_fd_sc_hd__dlclkp_1, not 2"),
        ("sky130_fd_sc_hd__dlxtn_2 ", "sky130_fd_sc_hd__dlxtp_1 ",
         "holds 0 mode latches sky130_fd_sc_hd__dlxtn, not 1"),
        ("sky130_fd_sc_hd__and2_1 ", "sky130_fd_sc_hd__dlxtn_1 ",
         "holds 2 mode latches sky130_fd_sc_hd__dlxtn, not 1"),
    ],
)
def test_final_netlist_with_wrong_cells_fails(tmp_path, old, new, message):
    text = (CASES / "seq_flow_final.v").read_text()
    assert text.count(old) == 1
    netlist = tmp_path / "6_final.v"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(seq_flow.FlowError, match=message):
        seq_flow.check_kept_cells(netlist)
