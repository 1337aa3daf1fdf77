# Saturation margin of the biased devices

import argparse
import re
import sys

import numpy as np

from bench_files import InputError, read_lines, resolve

# Switches and logic, which rest in triode or off by design
SWITCHES = [
    r"\.xbias\.xmi[np]\b", r"\.xbias\.xm[np]c\b",
    r"\.xdcoc\.xmen[np]\b", r"\.xdcoc\.xmfs[np]\b", r"\.xdcoc\.xmf[pn][np]\b",
    r"\.xdcoc\.xms[pn][np]\b", r"\.xdcoc\.xmpd\b", r"\.xdcoc\.xmgl\b",
]
ROWS = ("device", "model", "id", "vds", "vdsat")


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


def least_margin(devices, exclude, min_current):
    # Keep the biased devices and find the one nearest triode
    # An extracted device may name its drain as source, which the simulator reports as a
    # negative vds, so the margin is taken on the magnitude.
    kept = [
        (abs(vds) - vdsat, name) for name, current, vds, vdsat in devices
        if abs(current) >= min_current and not any(pattern.search(name) for pattern in exclude)
    ]
    if not kept:
        raise InputError("no biased device is left after the switches are excluded")
    return min(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least saturation margin over the biased devices.")
    parser.add_argument("file", help="device tables, relative to SIGNOFF_DIR unless absolute")
    parser.add_argument("--nominal-cm", type=float, default=0.9, help="input common mode of the headroom figure")
    parser.add_argument("--bar", type=float, default=0.05, help="margin that bounds the input common-mode range, V")
    parser.add_argument("--min-current", type=float, default=1e-7, help="least drain current of a biased device, A")
    arguments = parser.parse_args(argv)

    try:
        exclude = [re.compile(pattern) for pattern in SWITCHES]
        path = resolve(arguments.file)
        points = read_points(path)
        progress(f"read {len(points)} operating points from {path}")

        # Least margin at the nominal input common mode
        nominal = [point for point in points if abs(point["cm"] - arguments.nominal_cm) < 1e-6]
        if not nominal:
            raise InputError(f"{path} has no point at {arguments.nominal_cm} V input common mode")
        worst = min(least_margin(point["devices"], exclude, arguments.min_current) + (point["vctrl"],)
                    for point in nominal)
        progress(f"least margin {worst[0] * 1e3:.1f} mV in {worst[1]} at VCTRL {worst[2]:g} V")

        # Input common-mode range at the lowest control voltage
        control = min(point["vctrl"] for point in points)
        sweep = sorted((point["cm"], least_margin(point["devices"], exclude, arguments.min_current)[0])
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
