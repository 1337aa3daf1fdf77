# Macro logic place and route

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bench_files import InputError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "signalgain_logic" / "config.mk"

# Cells that the final netlist must hold: one clock gate in each module, and the controller's mode latch
KEPT_CELLS = [
    ("clock gates sky130_fd_sc_hd__dlclkp_1", r"sky130_fd_sc_hd__dlclkp_1", 2),
    ("mode latches sky130_fd_sc_hd__dlxtn", r"sky130_fd_sc_hd__dlxtn_\d+", 1),
]
CORNERS = ("slow", "fast")

FINISH_REPORT = "6_finish.rpt"
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
SLACK_REPORT = "6_corner_slack.rpt"

CORNER_SLACK_TCL = """\
# Worst slack at one corner

# Load one corner
# Each session holds a single corner, so that no clock latency mixes the slow and fast cells.
foreach liberty $::env(SEQ_FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(SEQ_FLOW_ODB)
read_sdc $::env(SEQ_FLOW_SDC)
read_spef $::env(SEQ_FLOW_SPEF)
set_propagated_clock [all_clocks]

# Append one section for each check
set report $::env(SEQ_FLOW_REPORT)
foreach check {max min} {
  set handle [open $report a]
  puts $handle "\\n=========================================================================="
  puts $handle "$::env(SEQ_FLOW_CORNER) report_worst_slack -$check"
  puts $handle "--------------------------------------------------------------------------"
  close $handle
  report_worst_slack -$check -digits 4 >> $report
}
"""


class FlowError(Exception):
    pass


def progress(message):
    print(f"seq_flow: {message}", file=sys.stderr, flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"can't read {path} ({error.strerror})")


def read_sections(path):
    # Split a report into its titled sections
    lines = read_text(path).splitlines()
    sections = {}
    index = 0
    while index < len(lines):
        if (lines[index].startswith("=====") and index + 2 < len(lines)
                and lines[index + 2].startswith("-----")):
            title = lines[index + 1].strip()
            if title in sections:
                raise InputError(f"{path} holds section {title!r} twice")
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                if lines[index].strip():
                    body.append(lines[index].strip())
                index += 1
            sections[title] = body
        else:
            index += 1
    return sections


def section_line(path, sections, title):
    if title not in sections:
        raise InputError(f"{path} has no section {title!r}")
    body = sections[title]
    if len(body) != 1:
        raise InputError(f"{path} section {title!r} holds {len(body)} lines, not one")
    return body[0]


def violation_count(path, sections, kind):
    title = f"finish max_{kind}_violation_count"
    line = section_line(path, sections, title)
    match = re.fullmatch(rf"max {kind} violation count (\d+)", line)
    if not match:
        raise InputError(f"{path} section {title!r} is not a count: {line[:60]!r}")
    return int(match.group(1))


def worst_slack(path, sections, corner, check):
    title = f"{corner} report_worst_slack -{check}"
    line = section_line(path, sections, title)
    match = re.fullmatch(rf"worst slack {check} (-?\d+(?:\.\d+)?)", line)
    if not match:
        raise InputError(f"{path} section {title!r} holds no finite slack: {line[:60]!r}")
    return float(match.group(1))


def last_count(path, lines, marker, pattern):
    # Keep the last of the tool's counts, from the final pass
    found = [line for line in lines if marker in line]
    if not found:
        raise InputError(f"{path} has no {marker} line")
    match = re.search(pattern, found[-1])
    if not match:
        raise InputError(f"{path} has a {marker} line that is not a count: {found[-1].strip()[:60]!r}")
    return int(match.group(1))


def route_counts(log_path, drc_path):
    lines = read_text(log_path).splitlines()
    if not any("[INFO DRT-0198] Complete detail routing." in line for line in lines):
        raise InputError(f"{log_path} does not show detailed routing complete")
    logged = last_count(log_path, lines, "[INFO DRT-0199]", r"Number of violations = (\d+)\.$")
    antenna_nets = last_count(log_path, lines, "[INFO ANT-0002]", r"Found (\d+) net violations\.$")

    # Check the marker file against the router's own count
    markers = sum(1 for line in read_text(drc_path).splitlines() if line.startswith("violation type:"))
    if markers != logged:
        raise InputError(f"{drc_path} holds {markers} markers, but {log_path} counts {logged} violations")
    return markers, antenna_nets


def read_figures(finish_report, route_log, drc_report, slack_report):
    drc_markers, antenna_nets = route_counts(route_log, drc_report)
    finish = read_sections(finish_report)
    parts = {
        "drc_markers": drc_markers,
        "antenna_nets": antenna_nets,
        "max_slew_violations": violation_count(finish_report, finish, "slew"),
        "max_cap_violations": violation_count(finish_report, finish, "cap"),
        "max_fanout_violations": violation_count(finish_report, finish, "fanout"),
    }
    slacks = read_sections(slack_report)
    figures = {"violations": sum(parts.values())}
    for corner in CORNERS:
        figures[f"setup_{corner}_ns"] = f"{worst_slack(slack_report, slacks, corner, 'max'):.4f}"
        figures[f"hold_{corner}_ns"] = f"{worst_slack(slack_report, slacks, corner, 'min'):.4f}"
    figures.update(parts)
    return figures


def flow_variables(make, environment, work, names):
    command = make + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables can't be read: {result.stderr.strip()[-300:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return values


def run_flow(make, environment, work, log_folder):
    flow_log = work / "flow.log"
    progress(f"running the flow in {work}, log in {flow_log}")
    start = time.monotonic()
    seen = set()
    with open(flow_log, "w") as handle:
        # Stop at the finished layout, because the flow's make lvs fails as installed
        process = subprocess.Popen(make + ["finish"], cwd=work, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(2)
            for log in sorted(log_folder.glob("*.log")):
                step = log.name.removesuffix(".log").removesuffix(".tmp")
                if step not in seen:
                    seen.add(step)
                    progress(f"step {step}")
    elapsed = time.monotonic() - start
    if process.returncode != 0:
        tail = flow_log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow failed with exit code {process.returncode} after {elapsed:.0f} s")
    progress(f"flow finished in {elapsed:.0f} s")


def check_kept_cells(netlist):
    text = read_text(netlist)
    for name, cell, wanted in KEPT_CELLS:
        count = len(re.findall(rf"^\s*{cell}\s", text, flags=re.MULTILINE))
        if count != wanted:
            raise FlowError(f"{netlist} holds {count} {name}, not {wanted}")


def run_corner_slack(work, environment, variables, report):
    script = work / "corner_slack.tcl"
    script.write_text(CORNER_SLACK_TCL)
    results = Path(variables["RESULTS_DIR"])
    if report.exists():
        report.unlink()
    for corner in CORNERS:
        progress(f"timing the {corner} corner")
        corner_environment = dict(
            environment,
            SEQ_FLOW_CORNER=corner,
            SEQ_FLOW_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"],
            SEQ_FLOW_ODB=str(results / "6_final.odb"),
            SEQ_FLOW_SDC=variables["SDC_FILE"],
            SEQ_FLOW_SPEF=str(results / "6_final.spef"),
            SEQ_FLOW_REPORT=str(report),
        )
        log = work / f"corner_slack_{corner}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(script)],
                                    cwd=work, env=corner_environment, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise FlowError(f"timing the {corner} corner failed, see {log}")


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        raise InputError("SIGNOFF_DIR is not set, so there is no folder to run the flow in")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise InputError("FLOW_HOME is not set, so the flow can't be found")
    work = Path(signoff_dir).resolve() / "seq_flow"

    # Keep the run out of the flow's install and the tracked sources
    if work.is_relative_to(Path(flow_home).resolve()):
        raise InputError(f"{work} lies inside FLOW_HOME")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise InputError(f"{work} lies among the repository's tracked folders")
    return Path(flow_home), work


def run():
    flow_home, work = work_folder()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty work folder
    if work.exists():
        progress(f"removing the earlier run in {work}")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(make, environment, work, names)
    log_folder = Path(variables["LOG_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    run_flow(make, environment, work, log_folder)

    check_kept_cells(Path(variables["RESULTS_DIR"]) / "6_final.v")
    slack_report = reports / SLACK_REPORT
    run_corner_slack(work, environment, variables, slack_report)
    return read_figures(reports / FINISH_REPORT, log_folder / ROUTE_LOG, reports / DRC_REPORT, slack_report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the macro logic and print its sign-off figures.")
    parser.add_argument("--reports", metavar="FOLDER",
                        help=f"read {FINISH_REPORT}, {ROUTE_LOG}, {DRC_REPORT} and {SLACK_REPORT} "
                             "from FOLDER instead of running the flow")
    arguments = parser.parse_args(argv)

    try:
        if arguments.reports:
            folder = Path(arguments.reports)
            progress(f"reading the reports in {folder}")
            figures = read_figures(folder / FINISH_REPORT, folder / ROUTE_LOG, folder / DRC_REPORT,
                                   folder / SLACK_REPORT)
        else:
            figures = run()
    except (InputError, FlowError) as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
