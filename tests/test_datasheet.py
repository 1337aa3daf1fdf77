# Datasheet script tests

from script_run import ROOT, run_script

CASES = ROOT / "tests" / "cases"
TABLE = CASES / "datasheet_table.md"
ROWS = CASES / "datasheet_rows.toml"


def table(*arguments):
    return run_script("datasheet_table.py", *arguments)


def test_rows_with_their_sources():
    result, _ = table(TABLE, ROWS, "--extracted", "vga_stage, post_amp")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    first = lines.index("   * - gain_max")
    assert lines[first + 2:first + 7] == [
        "     - at least 20 dB", "     - 24.05 dB", "     - ff_n40C_1v98", "     - met on the schematic",
        "     - transistors, vga_stage, post_amp extracted, rest schematic",
    ]
    assert lines[lines.index("   * - model_high") + 6] == "     - model against transistors"
    assert lines[lines.index("   * - logic_bench") + 6] == "     - RTL and synthesised netlist, Icarus"
    assert lines[lines.index("   * - agc_attack") + 6] == \
        "     - transistors, vga_stage, post_amp extracted, rest schematic, controller in Icarus"
    assert lines[lines.index("   * - agc_trip_high") + 6] == "     - transistors, agc_det alone, schematic"


def test_rest_replaces_the_netlist():
    result, _ = table(TABLE, ROWS, "--extracted", "every analog block", "--rest", "top-level wiring typed")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[lines.index("   * - gain_max") + 6] == \
        "     - transistors, every analog block extracted, top-level wiring typed"
    assert lines[lines.index("   * - agc_attack") + 6] == \
        "     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus"
    assert lines[lines.index("   * - agc_trip_high") + 6] == "     - transistors, agc_det alone, schematic"


def test_unknown_row_fails(tmp_path):
    rows = tmp_path / "rows.toml"
    rows.write_text(ROWS.read_text().replace('about = "Model gain error', 'about = "Other error'))
    result, _ = table(TABLE, rows)
    assert result.returncode != 0
    assert "Model gain error" in result.stderr


def test_garbled_table_fails(tmp_path):
    for name, text in (
        ("header.md", TABLE.read_text().replace("| Worst |", "| Best |")),
        ("row.md", TABLE.read_text() + "| half a row | at most 1 |\n"),
        ("empty.md", ""),
    ):
        path = tmp_path / name
        path.write_text(text)
        result, _ = table(path, ROWS)
        assert result.returncode != 0, name
        assert result.stdout == ""


def test_missing_inputs_fail(tmp_path):
    assert table(tmp_path / "absent.md", ROWS)[0].returncode != 0
    assert table(TABLE, tmp_path / "absent.toml")[0].returncode != 0


def test_plots_need_a_run(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nhd3,tt_027C_1v80,-52.7,dBc,schematic\n")
    result, _ = run_script("datasheet_plots.py", tmp_path, tmp_path / "images")
    assert result.returncode != 0
    assert "model_gain.txt" in result.stderr
