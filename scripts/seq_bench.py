# Logic testbenches in Icarus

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
KIT_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]

# Each module's testbench, and the parameters that its model takes from the RTL
MODULES = {
    "wake_seq": [],
    "agc_ctrl": ["WINDOW", "CLEAR_CYCLES", "MAX_SHIFT", "DECAY_WINDOWS", "IDLE_WINDOWS", "SETTLE_CYCLES",
                 "SETTLE_MIN_STEP"],
}

SUMMARY = re.compile(r"seq_bench summary: failures=(\d+) unknowns=(\d+) cases=(\d+)")
CYCLE_LIMIT = re.compile(r"seq_bench: cycle limit\b")
LOCALPARAM = re.compile(r"^\s*localparam\s+(?:int\s+)?(\w+)\s*=\s*([^;]*);", re.MULTILINE)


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


def read_parameters(path, names):
    # Take each named localparam of the RTL once, as a plain decimal number
    text = "".join(read_lines(path))
    found = {}
    for match in LOCALPARAM.finditer(text):
        name, value = match.group(1), match.group(2).strip()
        if name not in names:
            continue
        if name in found:
            raise InputError(f"{path} sets localparam {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise InputError(f"{path} sets localparam {name} to {value[:40]!r}, not a number")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path} has no localparam {', '.join(missing)}")
    return {name: found[name] for name in names}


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


def synthesise(folder, module):
    # Run the project's synthesis script in the run folder, so the project's build/ is left alone
    work = folder / "synth"
    work.mkdir(exist_ok=True)
    (work / "rtl").unlink(missing_ok=True)
    (work / "rtl").symlink_to(ROOT / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp")
    script = ROOT / "synth" / f"{module}.tcl"
    run_tool(["yosys", "-q", "-l", f"{module}_synth.log", "-c", str(script)], work / f"{module}_yosys.log",
             cwd=work, environment=environment)
    netlist = work / "build" / module / f"{module}.v"
    if not netlist.is_file():
        raise InputError(f"synthesis wrote no {netlist}")
    return netlist


def simulate(folder, module, name, design, kit, parameters, defines=()):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    top = f"{module}_tb"
    bench_files = [ROOT / "benches" / f"{module}_model.sv", ROOT / "benches" / f"{top}.sv"]
    overrides = [f"-P{top}.{parameter}={value}" for parameter, value in parameters.items()]

    # Compile the testbench with the kit's cell models
    start = time.monotonic()
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{ROOT / 'benches'}",
               *defines, *overrides, "-s", top, "-o", str(image),
               *(str(kit / file) for file in KIT_FILES), str(design), *map(str, bench_files)]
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
    parser = argparse.ArgumentParser(description="Run the logic's testbenches on the RTL and the netlists.")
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

            # Read the model parameters from the RTL before any run
            parameters = {}
            for module, names in MODULES.items():
                parameters[module] = read_parameters(ROOT / "rtl" / f"{module}.sv", names)
                for name, value in parameters[module].items():
                    progress(f"{module}: {name} = {value}")

            # Run each RTL, then each netlist, which skips the forced-state cases
            for module in MODULES:
                rtl = ROOT / "rtl" / f"{module}.sv"
                totals = add_up(simulate(folder, module, f"{module}_rtl", rtl, kit, parameters[module]), totals)
            for module in MODULES:
                netlist = synthesise(folder, module)
                progress(f"synthesised {netlist}")
                totals = add_up(simulate(folder, module, f"{module}_netlist", netlist, kit, parameters[module],
                                         ["-DNETLIST"]), totals)
        failures, unknowns = totals
    except InputError as error:
        print(f"seq_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
