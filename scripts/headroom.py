# Saturation margin of the biased devices

import argparse
import re
import sys

import numpy as np

from bench_files import InputError, read_lines, resolve

ROWS = ("device", "model", "id", "vds", "vdsat")

# A layout dummy has its drain and source on one net and carries nothing
DUMMY_VDS = 1e-3
DUMMY_ID = 1e-9


def progress(message):
    print(f"headroom: {message}", file=sys.stderr, flush=True)


def parse_block(path, rows, start):
    # Check that every row lists the same devices
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise InputError(f"{path} line {start}: the device table has no {', '.join(missing)} row")
    count = len(rows["device"])
    for name in ROWS:
        if len(rows[name]) != count:
            raise InputError(f"{path} line {start}: row {name} has {len(rows[name])} entries, not {count}")
    devices = []
    for index in range(count):
        try:
            current, vds, vdsat = (float(rows[name][index]) for name in ("id", "vds", "vdsat"))
        except ValueError:
            raise InputError(f"{path} line {start}: device {rows['device'][index]} has a value that is not numeric")
        if not all(np.isfinite((current, vds, vdsat))):
            raise InputError(f"{path} line {start}: device {rows['device'][index]} holds NaN or infinity")
        # Name the device by its instance path, as the table cuts the model part short
        name = rows["model"][index].split(":")[0]
        devices.append((name, current, vds, vdsat))
    return devices


def read_points(path):
    lines = read_lines(path)

    # Split the file into operating points and their device tables
    points = []
    rows = None
    start = 0

    def close_point():
        if rows is not None:
            points[-1]["devices"] += parse_block(path, rows, start)
        if points and not points[-1]["devices"]:
            raise InputError(f"{path}: the point at line {points[-1]['line']} has no device table")

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "point":
            close_point()
            if len(fields) != 3:
                raise InputError(f"{path} line {number} is not 'point VCTRL CM'")
            try:
                control, common = float(fields[1]), float(fields[2])
            except ValueError:
                raise InputError(f"{path} line {number} has a point that is not numeric")
            points.append({"vctrl": control, "cm": common, "devices": [], "line": number})
            rows = None
        elif "BSIM" in line:
            if not points:
                raise InputError(f"{path} line {number} has a device table before the first point")
            if rows is not None:
                points[-1]["devices"] += parse_block(path, rows, start)
            rows, start = {}, number
        elif rows is not None and fields[0] in ROWS:
            rows[fields[0]] = fields[1:]
        else:
            raise InputError(f"{path} line {number} is not understood: {line.strip()[:60]!r}")
    if not points:
        raise InputError(f"{path} holds no operating point")
    close_point()
    return points


def read_roles(texts):
    roles = []
    for text in texts:
        name, separator, pattern = text.partition("=")
        if not separator or not name.strip() or not pattern:
            raise InputError(f"the role {text!r} is not NAME=PATTERN")
        try:
            roles.append((name.strip(), re.compile(pattern)))
        except re.error as error:
            raise InputError(f"the role {name.strip()} has a bad pattern ({error})")
    if not roles:
        raise InputError("no role names the devices to check")
    return roles


def least_margin(devices, roles):
    # Keep the devices that each role names, less the dummies, and find the one nearest triode
    # An extracted device may name its drain as source, which the simulator reports as a
    # negative vds, so the margin is taken on the magnitude.
    kept = []
    for role, pattern in roles:
        named = [device for device in devices if pattern.search(device[0])]
        if not named:
            raise InputError(f"the role {role} names no device")
        live = [(abs(vds) - vdsat, name, role) for name, current, vds, vdsat in named
                if abs(vds) >= DUMMY_VDS or abs(current) >= DUMMY_ID]
        if not live:
            raise InputError(f"the role {role} names only dummies")
        kept += live
    return min(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least saturation margin over the biased devices.")
    parser.add_argument("file", help="device tables, relative to SIGNOFF_DIR unless absolute")
    parser.add_argument("--nominal-cm", type=float, default=0.9, help="input common mode of the headroom figure")
    parser.add_argument("--bar", type=float, default=0.05, help="margin that bounds the input common-mode range, V")
    parser.add_argument("--role", action="append", default=[], metavar="NAME=PATTERN",
                        help="devices to check, by a pattern on their instance path; repeat for each role")
    arguments = parser.parse_args(argv)

    try:
        roles = read_roles(arguments.role)
        path = resolve(arguments.file)
        points = read_points(path)
        progress(f"read {len(points)} operating points from {path}")

        # Least margin at the nominal input common mode
        nominal = [point for point in points if abs(point["cm"] - arguments.nominal_cm) < 1e-6]
        if not nominal:
            raise InputError(f"{path} has no point at {arguments.nominal_cm} V input common mode")
        worst = min(least_margin(point["devices"], roles) + (point["vctrl"],) for point in nominal)
        progress(f"least margin {worst[0] * 1e3:.1f} mV in {worst[1]} ({worst[2]}) at VCTRL {worst[3]:g} V")

        # Input common-mode range at the lowest control voltage
        control = min(point["vctrl"] for point in points)
        sweep = sorted((point["cm"], least_margin(point["devices"], roles)[0])
                       for point in points if point["vctrl"] == control)
        common = np.array([cm for cm, _ in sweep])
        margin = np.array([value for _, value in sweep])
        centre = int(np.argmin(np.abs(common - arguments.nominal_cm)))
        low = high = centre
        while low > 0 and margin[low - 1] >= arguments.bar:
            low -= 1
        while high < common.size - 1 and margin[high + 1] >= arguments.bar:
            high += 1
        for index, side in ((low, "lower"), (high, "upper")):
            if index in (0, common.size - 1):
                progress(f"the {side} end of the range is the end of the sweep")
    except InputError as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    print(f"headroom_mv = {worst[0] * 1e3:.2f}")

    # Give a range only where the nominal point meets the bar
    if margin[centre] >= arguments.bar:
        print(f"cm_in_low_v = {common[low]:.4g}")
        print(f"cm_in_high_v = {common[high]:.4g}")
    else:
        progress(f"no input common-mode range keeps {arguments.bar * 1e3:g} mV of margin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
