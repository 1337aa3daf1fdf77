# Headroom script tests

import shlex
import tomllib
from pathlib import Path

from script_run import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = " BSIM4v5: Berkeley Short Channel IGFET Model-4"
ROLES = ("--role", "path=^x1[.](xvga|xpost|xbuf)[.]", "--role", "ota=^x1[.]xdcoc[.]xm([0-9]+|t)$")


def run(*arguments, signoff_dir=None):
    return run_script("headroom.py", *arguments, signoff_dir=signoff_dir, convert=float)


def check(path, roles=ROLES):
    return run(path, *roles)


def bench_roles():
    # Take the roles from the headroom bench's post line
    with open(ROOT / "signoff" / "signalgain.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "headroom")
    words = shlex.split(post.replace("\\\n", " "))
    assert words[:3] == ["python3", "scripts/headroom.py", "headroom.txt"]
    return words[3:]


def table(devices):
    # Lay out devices as the simulator's show command does
    rows = {"device": [], "model": [], "id": [], "vds": [], "vdsat": []}
    for name, current, vds, vdsat in devices:
        rows["device"].append(f"m.{name}.msky1")
        rows["model"].append(f"{name}:nshort_")
        rows["id"].append(f"{current:g}")
        rows["vds"].append(f"{vds:g}")
        rows["vdsat"].append(f"{vdsat:g}")
    lines = [HEADER] + [f"{key:>11} " + " ".join(f"{value:>21}" for value in values) for key, values in rows.items()]
    return "\n".join(lines) + "\n\n"


def write_points(path, points):
    text = ""
    for control, common, devices in points:
        text += f"point {control} {common}\n" + table(devices)
    path.write_text(text)
    return path


# A tail 100 mV above its saturation voltage, a pair and an OTA tail far from triode
HEALTHY = [
    ("x1.xvga.xmt", 7e-4, 0.30, 0.10),
    ("x1.xvga.xm1", 3.5e-4, 0.90, 0.06),
    ("x1.xdcoc.xmt", 2e-5, 0.60, 0.10),
]


def test_real_table_at_a_slow_corner():
    result, figures = check(CASES / "headroom_two_points.txt", bench_roles())
    assert result.returncode == 0, result.stderr
    assert abs(figures["headroom_mv"] - 83.36) < 0.01
    assert "x1.xdcoc.xm1 (ota)" in result.stderr


def test_margin_is_vds_less_vdsat(tmp_path):
    path = write_points(tmp_path / "one.txt", [(0.2, 0.9, HEALTHY)])
    result, figures = check(path)
    assert result.returncode == 0, result.stderr
    assert figures["headroom_mv"] == 200.0
    assert figures["cm_in_low_v"] == 0.9 and figures["cm_in_high_v"] == 0.9


def test_extracted_device_with_swapped_terminals(tmp_path):
    devices = [("x1.xpost.x41", 9.5e-5, -0.25, 0.10)] + HEALTHY
    result, figures = check(write_points(tmp_path / "swapped.txt", [(0.2, 0.9, devices)]))
    assert result.returncode == 0, result.stderr
    assert figures["headroom_mv"] == 150.0


def test_triode_device_reads_negative(tmp_path):
    devices = HEALTHY + [("x1.xdcoc.xm10", 1e-5, 0.07, 0.12)]
    result, figures = check(write_points(tmp_path / "triode.txt", [(0.2, 0.9, devices)]))
    assert result.returncode == 0, result.stderr
    assert figures["headroom_mv"] == -50.0
    assert "cm_in_low_v" not in figures


def test_worst_device_wins_in_both_orders(tmp_path):
    tight = ("x1.xpost.xmt", 7e-4, 0.18, 0.10)
    for devices in ([tight] + HEALTHY, HEALTHY + [tight]):
        result, figures = check(write_points(tmp_path / "order.txt", [(0.2, 0.9, devices)]))
        assert result.returncode == 0, result.stderr
        assert figures["headroom_mv"] == 80.0


def test_worst_control_end_wins_in_both_orders(tmp_path):
    tight = HEALTHY[::2] + [("x1.xpost.xmt", 7e-4, 0.16, 0.10)]
    for points in ([(0.2, 0.9, HEALTHY), (1.2, 0.9, tight)], [(0.2, 0.9, tight), (1.2, 0.9, HEALTHY)]):
        result, figures = check(write_points(tmp_path / "ends.txt", points))
        assert result.returncode == 0, result.stderr
        assert figures["headroom_mv"] == 60.0


def test_worst_device_wins_in_both_role_orders(tmp_path):
    devices = HEALTHY + [("x1.xdcoc.xm19", 7.6e-5, 0.17, 0.10)]
    path = write_points(tmp_path / "roles.txt", [(0.2, 0.9, devices)])
    for roles in (ROLES, ROLES[2:] + ROLES[:2]):
        result, figures = check(path, roles)
        assert result.returncode == 0, result.stderr
        assert abs(figures["headroom_mv"] - 70.0) < 1e-9
        assert "x1.xdcoc.xm19 (ota)" in result.stderr


def test_devices_outside_the_roles_and_dummies_are_left_out(tmp_path):
    # A leaking pull-down of the detector, two switches and a dummy of the gain stage
    devices = HEALTHY + [
        ("x1.xdet.xmh15", 1.04e-7, 0.0, 0.367),
        ("x1.xdcoc.xmfpn", 2e-5, 0.001, 0.05),
        ("x1.xbias.xmnc", 1e-5, 0.0, 0.04),
        ("x1.xvga.x3", 0.0, 0.0, 0.056),
    ]
    result, figures = check(write_points(tmp_path / "switches.txt", [(0.2, 0.9, devices)]))
    assert result.returncode == 0, result.stderr
    assert figures["headroom_mv"] == 200.0


def test_idle_device_of_a_role_stays_in(tmp_path):
    # The steering pair at maximum gain carries almost nothing, and its role still keeps it
    devices = HEALTHY + [("x1.xvga.xm3", 7e-12, 0.09, 0.058)]
    result, figures = check(write_points(tmp_path / "idle.txt", [(0.2, 0.9, devices)]))
    assert result.returncode == 0, result.stderr
    assert abs(figures["headroom_mv"] - 32.0) < 1e-9
    assert "x1.xvga.xm3 (path)" in result.stderr


def test_common_mode_range_stops_at_the_bar(tmp_path):
    # Margin falls below 50 mV under 0.75 V and above 1.0 V
    points = []
    for step in range(9):
        common = round(0.7 + 0.05 * step, 3)
        tail = 0.10 + (0.04 if common < 0.75 or common > 1.0 else 0.2)
        points.append((0.2, common, [("x1.xvga.xmt", 7e-4, tail, 0.10), HEALTHY[2]]))
    result, figures = check(write_points(tmp_path / "range.txt", points))
    assert result.returncode == 0, result.stderr
    assert figures["cm_in_low_v"] == 0.75
    assert figures["cm_in_high_v"] == 1.0


def test_role_without_devices_fails(tmp_path):
    # One role names no device, the other only a dummy
    devices = HEALTHY + [("x1.xvga.x3", 0.0, 0.0, 0.056)]
    path = write_points(tmp_path / "roles.txt", [(0.2, 0.9, devices)])
    for role in ("sink=^x1[.]xbuf[.]xms", "dummy=^x1[.]xvga[.]x3$"):
        result, figures = check(path, ROLES + ("--role", role))
        assert result.returncode == 1, role
        assert figures == {}, role
        assert "error: the role" in result.stderr, role


def test_missing_file_fails(tmp_path):
    result, figures = check(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert figures == {}


def test_garbled_roles_fail(tmp_path):
    path = write_points(tmp_path / "one.txt", [(0.2, 0.9, HEALTHY)])
    for roles in ((), ("--role", "path"), ("--role", "=^x1"), ("--role", "path="), ("--role", "path=x1[")):
        result, figures = check(path, roles)
        assert result.returncode == 1, roles
        assert figures == {}, roles
        assert "error" in result.stderr, roles


def test_garbled_tables_fail(tmp_path):
    good = (CASES / "headroom_two_points.txt").read_text()
    cases = {
        "text": good.replace("0.0521823", "fast", 1),
        "short row": good.replace(" 0.0521823", "", 1),
        "no vdsat": "\n".join(line for line in good.splitlines() if "vdsat" not in line),
        "no table": "point 0.2 0.9\npoint 1.2 0.9\n" + good,
        "stray line": good.replace("point 1.2 0.9", "point 1.2 0.9\nsimulation interrupted"),
        "no nominal point": good.replace("point 0.2 0.9", "point 0.2 0.8").replace("point 1.2 0.9", "point 1.2 0.8"),
        "empty": "",
    }
    for name, text in cases.items():
        path = tmp_path / "garbled.txt"
        path.write_text(text)
        result, figures = check(path, bench_roles())
        assert result.returncode == 1, name
        assert figures == {}, name
