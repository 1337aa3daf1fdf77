# Datasheet table of a sign-off run

import argparse
import sys
import tomllib
from pathlib import Path

from bench_files import InputError, read_lines

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SOURCES = {
    "model": "model against transistors",
    "seq_bench": "RTL and synthesised netlist, Icarus",
    "seq_flow": "routed layout, OpenROAD",
}
ALONE = {"agc_det": "agc_det", "dac": "gain_dac"}
COSIMULATED = {"agc": "controller in Icarus", "agc_tone": "controller in Icarus"}


def progress(message):
    print(f"datasheet_table: {message}", file=sys.stderr, flush=True)


def read_table(path):
    lines = [line.strip() for line in read_lines(path) if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise InputError(f"{path} has the columns {header}, not {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(COLUMNS):
            raise InputError(f"{path} line {number} is not a table row: {line[:60]!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def read_rows(paths):
    # Map each row's description to the bench that its figure names
    benches = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                specification = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"can't read {path} ({error})")
        for row in specification.get("spec", []):
            benches[row.get("about", row["name"])] = (row["name"], row["figure"].split(".")[0])
    return benches


def source(bench, status, extracted, rest=""):
    if bench in SOURCES:
        return SOURCES[bench]
    netlist = "schematic" if "schematic" in status else "extracted"
    if bench in ALONE:
        return f"transistors, {ALONE[bench]} alone, {netlist}"
    rest = rest or f"rest {netlist}"
    text = f"transistors, {extracted} extracted, {rest}" if extracted else f"transistors, {netlist}"
    if bench in COSIMULATED:
        text += f", {COSIMULATED[bench]}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="reStructuredText table of every row of a sign-off run.")
    parser.add_argument("table", help="the run's spec/table.md")
    parser.add_argument("specification", nargs="+", help="TOML files that hold the rows")
    parser.add_argument("--extracted", default="", help="drawn blocks whose extracted netlists the benches ran")
    parser.add_argument("--rest", default="", help="what the runs simulate besides those blocks, "
                                                   "in place of the netlist that signoff names")
    arguments = parser.parse_args(argv)
    try:
        rows = read_table(arguments.table)
        benches = read_rows(arguments.specification)
        lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Description", "     - Limit",
                 "     - Worst", "     - At", "     - Status", "     - Source"]
        for row in rows:
            if row["Row"] not in benches:
                raise InputError(f"no row of {', '.join(arguments.specification)} is about {row['Row']!r}")
            name, bench = benches[row["Row"]]
            unit = f" {row['Unit']}" if row["Unit"] else ""
            lines += [f"   * - {name}", f"     - {row['Row']}", f"     - {row['Limit']}{unit}",
                      f"     - {row['Worst']}{unit}", f"     - {row['Where']}", f"     - {row['Status']}",
                      f"     - {source(bench, row['Status'], arguments.extracted, arguments.rest)}"]
    except InputError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    progress(f"{len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
