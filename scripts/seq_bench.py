# Sequencer testbench in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from bench_files import InputError, read_lines, resolve

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_seq.sv"
SYNTH_SCRIPT = ROOT / "synth" / "wake_seq.tcl"
BENCH_FILES = [ROOT / "benches" / "wake_seq_model.sv", ROOT / "benches" / "wake_seq_tb.sv"]
KIT_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]

SUMMARY = re.compile(r"seq_bench summary: failures=(\d+) unknowns=(\d+) cases=(\d+)")
CYCLE_LIMIT = re.compile(r"seq_bench: cycle limit\b")


def progress(message):
    print(f"seq_bench: {message}", file=sys.stderr, flush=True)


def read_summary(path):
    lines = read_lines(path)

    # Find exactly one well-formed summary and no stop at the cycle limit
    summaries = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if CYCLE_LIMIT.match(text):
            raise InputError(f"{path} line {number}: the testbench stopped at its cycle limit")
        if "summary" not in text:
            continue
        match = SUMMARY.fullmatch(text)
        if not match:
            raise InputError(f"{path} line {number} is a garbled summary: {text[:80]!r}")
        summaries.append((number, [int(group) for group in match.groups()]))
    if not summaries:
        raise InputError(f"{path} holds no testbench summary")
    if len(summaries) > 1:
        raise InputError(f"{path} holds {len(summaries)} summaries, on lines "
                         + ", ".join(str(number) for number, _ in summaries))

    failures, unknowns, cases = summaries[0][1]
    if cases == 0:
        raise InputError(f"{path} reports no cases")
    return failures, unknowns, cases


def add_up(log, totals):
    failures, unknowns, cases = read_summary(log)
    progress(f"{log}: {cases} cases, {failures} failures, {unknowns} unknowns")
    return totals[0] + failures, totals[1] + unknowns


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set, so the kit's Verilog models can't be found")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    for name in KIT_FILES:
        if not (folder / name).is_file():
            raise InputError(f"the kit has no {folder / name}")
    return folder


def require_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            raise InputError(f"{name} is not on PATH")


def run_tool(command, log, cwd=None, environment=None):
    # Keep the tool's own output, and show its tail when it fails
    result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-15:]
        for line in tail:
            print(f"  {line}", file=sys.stderr)
        raise InputError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result


def synthesise(folder):
    # Run the project's synthesis script in the run folder, so the project's build/ is left alone
    work = folder / "synth"
    work.mkdir(exist_ok=True)
    (work / "rtl").unlink(missing_ok=True)
    (work / "rtl").symlink_to(ROOT / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp")
    run_tool(["yosys", "-q", "-l", "synth.log", "-c", str(SYNTH_SCRIPT)], work / "yosys.log",
             cwd=work, environment=environment)
    netlist = work / "build" / "wake_seq" / "wake_seq.v"
    if not netlist.is_file():
        raise InputError(f"synthesis wrote no {netlist}")
    return netlist


def simulate(folder, name, design, kit, defines=()):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    # Compile the testbench with the kit's cell models
    start = time.monotonic()
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines,
               "-s", "wake_seq_tb", "-o", str(image),
               *(str(kit / file) for file in KIT_FILES), str(design), *map(str, BENCH_FILES)]
    compiled = run_tool(command, folder / f"{name}_compile.log")
    for line in compiled.stderr.strip().splitlines():
        print(f"  {line}", file=sys.stderr)
    progress(f"{name}: compiled {design.name} with the kit's library in {time.monotonic() - start:.1f} s")

    # Run it, passing its progress lines through
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            print(f"  {line.rstrip()}", file=sys.stderr, flush=True)
        returncode = process.wait()
    if returncode != 0:
        raise InputError(f"vvp exited with {returncode}, see {log}")
    progress(f"{name}: simulated in {time.monotonic() - start:.1f} s")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer testbench on the RTL and its netlist.")
    parser.add_argument("--log", action="append", default=[],
                        help="read this testbench log instead of running the testbench (repeatable), "
                             "relative to SIGNOFF_DIR unless absolute")
    arguments = parser.parse_args(argv)

    try:
        totals = (0, 0)
        if arguments.log:
            for name in arguments.log:
                totals = add_up(resolve(name), totals)
        else:
            # Check the kit and the tools before any run
            if not os.environ.get("SIGNOFF_DIR"):
                raise InputError("SIGNOFF_DIR is not set, so the testbench has no run folder")
            folder = Path(os.environ["SIGNOFF_DIR"])
            kit = kit_folder()
            require_tools("iverilog", "vvp", "yosys")

            # Run the RTL with the forced-state cases, then the netlist without them
            totals = add_up(simulate(folder, "rtl", RTL, kit), totals)
            netlist = synthesise(folder)
            progress(f"synthesised {netlist}")
            totals = add_up(simulate(folder, "netlist", netlist, kit, ["-DNETLIST"]), totals)
        failures, unknowns = totals
    except InputError as error:
        print(f"seq_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
