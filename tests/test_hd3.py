# HD3 script tests

import numpy as np

from script_run import run_script

FREQ = 10e6


def run(*arguments, signoff_dir=None):
    return run_script("hd3.py", *arguments, signoff_dir=signoff_dir, convert=float)


def uneven_time(periods, points_per_period=150, seed=1):
    # Draw steps between a fifth and twice the mean, as a variable time step would
    generator = np.random.default_rng(seed)
    mean_step = 1 / (FREQ * points_per_period)
    steps = mean_step * generator.uniform(0.2, 1.8, int(periods * points_per_period * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / FREQ]


def tone(time, amplitude=0.2, harmonics=(), offset=0.05):
    omega = 2 * np.pi * FREQ
    value = offset + amplitude * np.sin(omega * time + 0.3)
    for order, level_dbc, phase in harmonics:
        value += amplitude * 10 ** (level_dbc / 20) * np.sin(order * omega * time + phase)
    return value


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            fields = []
            for vector in vectors:
                fields += [f"{instant:.8e}", f"{vector[index]:.8e}"]
            handle.write(" " + "  ".join(fields) + " \n")
    return path


def test_known_third_harmonic(tmp_path):
    time = uneven_time(10.3)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time, harmonics=[(3, -45.0, 1.1)]))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["hd3_dbc"] + 45.0) < 0.1
    assert abs(figures["vout_vpp"] - 0.4) < 0.002


def test_amplitude_and_distortion_scale(tmp_path):
    time = uneven_time(9.0, seed=2)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time, amplitude=0.05, harmonics=[(3, -30.0, -0.4)]))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["hd3_dbc"] + 30.0) < 0.1
    assert abs(figures["vout_vpp"] - 0.1) < 0.0005


def test_second_harmonic_is_not_hd3(tmp_path):
    time = uneven_time(10.0, seed=3)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time, harmonics=[(2, -30.0, 0.7)]))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["hd3_dbc"] < -80
    assert abs(figures["vout_vpp"] - 0.4) < 0.002


def test_only_last_periods_count(tmp_path):
    # Give the first periods a large third harmonic that the analysis must leave out
    time = uneven_time(12.0, seed=4)
    settling = time < 4 / FREQ
    value = tone(time, harmonics=[(3, -45.0, 0.0)])
    value[settling] = tone(time[settling], harmonics=[(3, -10.0, 0.0)])
    path = write_wrdata(tmp_path / "out.txt", time, value)
    result, figures = run(path, "--periods", 8)
    assert result.returncode == 0, result.stderr
    assert abs(figures["hd3_dbc"] + 45.0) < 0.1


def test_other_frequency(tmp_path):
    time = uneven_time(6.0, seed=5) * 2
    value = 0.2 * np.sin(2 * np.pi * 5e6 * time) + 0.002 * np.sin(2 * np.pi * 15e6 * time)
    path = write_wrdata(tmp_path / "out.txt", time, value)
    result, figures = run(path, "--freq", 5e6, "--periods", 5)
    assert result.returncode == 0, result.stderr
    assert abs(figures["hd3_dbc"] + 40.0) < 0.1


def test_second_vector_and_signoff_dir(tmp_path):
    time = uneven_time(9.0, seed=6)
    clean = tone(time)
    distorted = tone(time, harmonics=[(3, -50.0, 0.2)])
    write_wrdata(tmp_path / "out.txt", time, clean, distorted)
    result, figures = run("out.txt", "--vector", 2, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figures["hd3_dbc"] + 50.0) < 0.1


def test_wrong_frequency_fails(tmp_path):
    time = uneven_time(10.0, seed=7)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time))
    result, figures = run(path, "--freq", 7e6, "--periods", 5)
    assert result.returncode != 0
    assert "power is not at" in result.stderr


def test_garbled_line_fails(tmp_path):
    time = uneven_time(10.0, seed=8)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time))
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:20] + "*** garbled"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert "line 501" in result.stderr
    assert figures == {}


def test_nan_fails(tmp_path):
    time = uneven_time(10.0, seed=9)
    value = tone(time)
    value[700] = np.nan
    path = write_wrdata(tmp_path / "out.txt", time, value)
    result, figures = run(path)
    assert result.returncode != 0
    assert "line 701 holds NaN" in result.stderr


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result, figures = run(path)
    assert result.returncode != 0
    assert "no data" in result.stderr


def test_short_record_fails(tmp_path):
    time = uneven_time(7.5, seed=10)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time))
    result, figures = run(path, "--periods", 8)
    assert result.returncode != 0
    assert "fewer than the 8 requested" in result.stderr


def test_sparse_record_fails(tmp_path):
    time = uneven_time(10.0, points_per_period=40, seed=11)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time))
    result, figures = run(path)
    assert result.returncode != 0
    assert "smaller maximum step" in result.stderr


def test_time_going_back_fails(tmp_path):
    time = uneven_time(10.0, seed=12)
    time[300], time[301] = time[301], time[300]
    path = write_wrdata(tmp_path / "out.txt", time, tone(time))
    result, figures = run(path)
    assert result.returncode != 0
    assert "line 302 goes back in time" in result.stderr


def test_odd_columns_fail(tmp_path):
    time = uneven_time(10.0, seed=13)
    value = tone(time)
    path = tmp_path / "out.txt"
    path.write_text("".join(f"{t:.8e} {v:.8e} {v:.8e}\n" for t, v in zip(time, value)))
    result, figures = run(path)
    assert result.returncode != 0
    assert "not time and value pairs" in result.stderr


def test_unmatched_time_columns_fail(tmp_path):
    time = uneven_time(10.0, seed=14)
    value = tone(time)
    path = tmp_path / "out.txt"
    path.write_text("".join(f"{t:.8e} {v:.8e} {t * 1.01:.8e} {v:.8e}\n" for t, v in zip(time, value)))
    result, figures = run(path)
    assert result.returncode != 0
    assert "column 3 is not the same time" in result.stderr


def test_absent_vector_fails(tmp_path):
    time = uneven_time(10.0, seed=15)
    path = write_wrdata(tmp_path / "out.txt", time, tone(time), tone(time))
    result, figures = run(path, "--vector", 3)
    assert result.returncode != 0
    assert "vector 3 is missing" in result.stderr
