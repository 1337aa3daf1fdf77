# Results table of a sign-off run

import argparse
import csv
import sys

CORNERS = ["tt_027C_1v80", "ss_085C_1v62", "ss_n40C_1v62", "ff_n40C_1v98"]


def main():
    parser = argparse.ArgumentParser(description="Results table of a sign-off run, one column per corner.")
    parser.add_argument("values", nargs="?", default="build/signoff/signalgain/spec/values.csv")
    parser.add_argument("--extracted", default="", help="drawn blocks whose extracted netlists the benches ran")
    parser.add_argument("--rest", default="", help="what the runs simulate besides those blocks, "
                                                   "in place of the netlist that signoff names")
    parser.add_argument("--source", action="append", default=[], metavar="PREFIX=TEXT",
                        help="source of the rows whose names start with PREFIX")
    arguments = parser.parse_args()
    own_sources = [entry.split("=", 1) for entry in arguments.source]
    if any(len(entry) != 2 for entry in own_sources):
        sys.exit("results_table: --source takes PREFIX=TEXT")
    path = arguments.values
    rows = {}
    units = {}
    sources = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], {}).setdefault(record["where"], []).append(float(record["value"]))
            units[record["row"]] = record["unit"]
            sources.setdefault(record["row"], set()).add(record["netlist"])
    if not rows:
        sys.exit(f"results_table: no figures in {path}")

    # Print one line per row, one column per corner
    print("| Row | Unit | " + " | ".join(CORNERS) + " | Source |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, values in rows.items():
        cells = []
        for corner in CORNERS:
            found = [value for where, group in values.items() if where.startswith(corner) for value in group]
            if len(found) > 1:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
            else:
                cells.append(f"{found[0]:.4g}" if found else "")
        source = ", ".join(sorted(sources[name]))
        if arguments.extracted:
            source = f"{arguments.extracted} extracted, {arguments.rest or 'rest ' + source}"
        for prefix, text in own_sources:
            if name.startswith(prefix):
                source = text
        print(f"| {name} | {units[name]} | " + " | ".join(cells) + f" | {source} |")


if __name__ == "__main__":
    main()
