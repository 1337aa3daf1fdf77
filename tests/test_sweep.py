# Sweep script tests

from pathlib import Path

from script_run import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(*arguments, signoff_dir=None):
    return run_script("sweep.py", *arguments, signoff_dir=signoff_dir)


def write_curve(path, drops, start=20.0):
    control = [0.2 + 0.025 * index for index in range(len(drops) + 1)]
    gain = [start]
    for drop in drops:
        gain.append(gain[-1] - drop)
    path.write_text("".join(f"{v:.3f} {g:.9f}\n" for v, g in zip(control, gain)))
    return path


def test_falling_curve():
    result, figures = run(CASES / "sweep_falling.txt")
    assert result.returncode == 0, result.stderr
    assert figures == {"min_drop_db": "0.137", "range_db": "46.887", "worst_control": "0.325"}


def test_single_rise():
    result, figures = run(CASES / "sweep_rise.txt")
    assert result.returncode == 0, result.stderr
    assert figures["min_drop_db"] == "-0.002"
    assert figures["worst_control"] == "0.65"


def test_larger_rise_wins_in_both_orders(tmp_path):
    # Place the larger rise first, then second
    for first, second, expected in ((0.005, 0.002, "0.45"), (0.002, 0.005, "0.825")):
        drops = [1.0] * 40
        drops[10] = -first
        drops[25] = -second
        result, figures = run(write_curve(tmp_path / "curve.txt", drops))
        assert result.returncode == 0, result.stderr
        assert figures["min_drop_db"] == "-0.005"
        assert figures["worst_control"] == expected


def test_flat_region_reads_zero(tmp_path):
    # Alternate solver-sized rises and falls in the flat region
    drops = [(1e-6 if index % 2 else -1e-6) for index in range(18)] + [2.0] * 22
    result, figures = run(write_curve(tmp_path / "flat.txt", drops))
    assert result.returncode == 0, result.stderr
    assert figures["min_drop_db"] == "0"
    assert figures["worst_control"] == "0.2"
    assert figures["range_db"] == "44.000"


def test_coarser_resolution(tmp_path):
    drops = [1.0] * 40
    drops[7] = -0.002
    result, figures = run(write_curve(tmp_path / "curve.txt", drops), "--resolution", "0.01")
    assert result.returncode == 0, result.stderr
    assert figures["min_drop_db"] == "0"


def test_relative_name_uses_signoff_dir(tmp_path):
    write_curve(tmp_path / "sweep.txt", [1.0] * 40)
    result, figures = run("sweep.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["range_db"] == "40.000"


def test_relative_name_without_signoff_dir_fails():
    result, figures = run("sweep_falling.txt")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_reversed_control_fails():
    result, figures = run(CASES / "sweep_reversed.txt")
    assert result.returncode != 0
    assert "does not raise the control voltage" in result.stderr
    assert figures == {}


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_garbled_line_fails():
    result, figures = run(CASES / "sweep_garbled.txt")
    assert result.returncode != 0
    assert "line 11 is not numeric" in result.stderr
    assert figures == {}


def test_extra_column_fails(tmp_path):
    path = write_curve(tmp_path / "curve.txt", [1.0] * 40)
    lines = path.read_text().splitlines()
    lines[3] += " 7"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert "line 4 has 3 columns" in result.stderr


def test_nan_fails(tmp_path):
    path = write_curve(tmp_path / "curve.txt", [1.0] * 40)
    lines = path.read_text().splitlines()
    lines[12] = "0.500 nan"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert "line 13 holds NaN" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert "no data" in result.stderr


def test_too_few_points_fails(tmp_path):
    result, figures = run(write_curve(tmp_path / "short.txt", [1.0] * 20))
    assert result.returncode != 0
    assert "21 points, not 41" in result.stderr


def test_missing_point_fails(tmp_path):
    path = write_curve(tmp_path / "curve.txt", [1.0] * 41)
    lines = path.read_text().splitlines()
    del lines[12]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert "control step" in result.stderr


def write_codes(path, gains):
    # Write a code sweep relative to its first gain, and its origin beside it
    path.write_text("".join(f"{code} {gain - gains[0]:.6f}\n" for code, gain in enumerate(gains)))
    origin = path.with_name("origin.txt")
    origin.write_text(f"{gains[0]:.6f}\n")
    return path, origin


def test_largest_step_inside_window_in_both_orders(tmp_path):
    # A 0.9 dB and a 0.6 dB step inside the window, swapped between runs
    for first, second, expected_code in ((0.9, 0.6, "after 3"), (0.6, 0.9, "after 5")):
        gains = [26.0, 23.0, 20.3, 19.9, 19.9 - first, 19.5, 19.5 - second, 19.2, 18.9]
        curve, origin = write_codes(tmp_path / "codes.txt", gains)
        result, figures = run(curve, "--points", "9", "--origin", origin, "--window", "20", "-20")
        assert result.returncode == 0, result.stderr
        assert figures["max_step_db"] == "0.9"
        assert expected_code in result.stderr


def test_steps_outside_window_are_left_out(tmp_path):
    # The 9 dB and 0.8 dB falls at the top end outside the window on both sides
    gains = [30.0, 21.0, 20.2, 19.6, 19.1, 18.7]
    curve, origin = write_codes(tmp_path / "codes.txt", gains)
    result, figures = run(curve, "--points", "6", "--origin", origin, "--window", "20", "-20")
    assert result.returncode == 0, result.stderr
    assert figures["max_step_db"] == "0.6"


def test_window_needs_its_origin(tmp_path):
    curve, origin = write_codes(tmp_path / "codes.txt", [25.0, 10.0, -25.0])
    result, figures = run(curve, "--points", "3", "--window", "20", "-20")
    assert result.returncode != 0
    assert "max_step_db" not in figures


def test_garbled_origin_fails(tmp_path):
    curve, origin = write_codes(tmp_path / "codes.txt", [25.0, 10.0, -25.0])
    origin.write_text("gain 25\n")
    result, figures = run(curve, "--points", "3", "--origin", origin, "--window", "20", "-20")
    assert result.returncode != 0
    assert "max_step_db" not in figures
