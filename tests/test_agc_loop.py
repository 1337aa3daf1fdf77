# Gain loop figure tests

import numpy as np

from script_run import run_script

PERIOD = 100e-9
START, RISE, FALL, STOP = 0.5e-6, 6e-6, 15e-6, 25e-6


def write_run(folder, level_db, codes=lambda t: 0, ready_at=0.3e-6, vdd=1.8, offset=lambda t: 0.0):
    # Write a tone whose amplitude follows level_db(t) in dB against the target, with a code log
    time = np.arange(0, STOP + 1e-12, 1e-9)
    target = 0.4 * vdd / 1.8
    amplitude = np.array([target / 2 * 10 ** (level_db(t) / 20) if t >= START else 0.0 for t in time])
    output = amplitude * np.sin(2 * np.pi * 1e7 * (time - START)) + np.array([offset(t) for t in time])
    ready = np.where(time >= ready_at, vdd, 0.0)
    code = np.array([codes(t) for t in time], dtype=int)
    bits = [np.where((code >> index) & 1, vdd, 0.0) for index in range(8)]
    table = np.column_stack([time, output, ready, *bits])
    wave = folder / "wave.txt"
    np.savetxt(wave, table, fmt="%.9e")
    times = folder / "times.txt"
    times.write_text(f"{START} {RISE} {FALL} {STOP}\n")
    return wave, times


def run(wave, times, vdd=1.8):
    return run_script("agc_loop.py", wave, times, "--vdd", vdd, convert=float)


def ramp(begin, start_db, end_db, duration):
    # A level that moves linearly in dB from start_db to end_db over duration after begin
    def level(t):
        return start_db + (end_db - start_db) * min(max((t - begin) / duration, 0.0), 1.0)
    return level


def profile(weak_first=-1.0, strong=0.5, weak_last=-1.0, attack=3e-6, decay=4e-6):
    def level(t):
        if t < RISE:
            return weak_first
        if t < FALL:
            return ramp(RISE, weak_first + 16.5, strong, attack)(t)
        return ramp(FALL, strong - 16.5, weak_last, decay)(t)
    return level


def test_known_levels_and_times(tmp_path):
    # The attack ramp from +15.5 to +0.5 dB leaves the band 2.6 us after the step
    wave, times = write_run(tmp_path, profile(attack=3e-6, decay=4e-6))
    result, figures = run(wave, times)
    assert result.returncode == 0, result.stderr
    assert abs(figures["level_weak_db"] - -1.0) < 0.05
    assert abs(figures["level_strong_db"] - 0.5) < 0.05
    assert abs(figures["attack_us"] - 3e-6 * 13.0 / 15.0 * 1e6) < 0.15
    assert abs(figures["decay_us"] - 4e-6 * 14.0 / 15.0 * 1e6) < 0.15
    assert figures["ripple_db"] < 0.05


def test_supply_scales_the_target(tmp_path):
    # The same 360 mVpp reads 0 dB at 1.62 V and -0.92 dB at 1.8 V
    wave, times = write_run(tmp_path, profile(weak_first=0.0, strong=0.0, weak_last=0.0), vdd=1.62)
    for vdd, expected in ((1.62, 0.0), (1.8, 20 * np.log10(1.62 / 1.8))):
        result, figures = run(wave, times, vdd=vdd)
        assert result.returncode == 0, result.stderr
        assert abs(figures["level_strong_db"] - expected) < 0.05


def test_worse_weak_level_wins_in_both_orders(tmp_path):
    for first, last, expected in ((-1.0, 1.8, 1.8), (1.8, -1.0, 1.8), (-2.0, 1.2, -2.0)):
        wave, times = write_run(tmp_path, profile(weak_first=first, weak_last=last))
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["level_weak_db"] - expected) < 0.05


def test_larger_ripple_wins_in_both_orders(tmp_path):
    # Square wobbles of 0.3 and 0.8 dB depth in the first and last settled windows, then swapped
    for first, last in ((0.3, 0.8), (0.8, 0.3)):
        base = profile()
        level = lambda t, base=base: base(t) + (first if t < RISE else last if t >= FALL + 5e-6 else 0.0) * \
            np.sign(np.sin(2 * np.pi * t / 1e-6 + 0.3))
        wave, times = write_run(tmp_path, level)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["ripple_db"] - 1.6) < 0.1


def test_offset_step_leaves_the_level(tmp_path):
    # A 60 mV output step after the gain change decays without touching peak to peak
    wave, times = write_run(tmp_path, profile(), offset=lambda t: 0.06 * np.exp(-(t - RISE) / 2e-6) if t > RISE else 0)
    result, figures = run(wave, times)
    assert result.returncode == 0, result.stderr
    assert abs(figures["level_strong_db"] - 0.5) < 0.1


def test_code_sequence_from_ready(tmp_path):
    # The code counts up by one each CLK period from READY at 0.3 us
    codes = lambda t: min(255, max(0, int((t - 0.3e-6) // PERIOD))) if t >= 0.3e-6 else 0
    wave, times = write_run(tmp_path, profile(), codes=codes)
    result, figures = run(wave, times)
    assert result.returncode == 0, result.stderr
    sequence = [line for line in result.stderr.splitlines() if line.startswith("agc_loop: code sequence:")]
    assert len(sequence) == 1
    values = [int(value) for value in sequence[0].split(":")[2].split()]
    assert values[:5] == [0, 1, 2, 3, 4]
    assert values[-1] == 246


def test_unsettled_attack_fails(tmp_path):
    wave, times = write_run(tmp_path, profile(attack=20e-6))
    result, figures = run(wave, times)
    assert result.returncode != 0
    assert "still outside" in result.stderr
    assert figures == {}


def test_missing_ready_fails(tmp_path):
    wave, times = write_run(tmp_path, profile(), ready_at=1.0)
    result, figures = run(wave, times)
    assert result.returncode != 0
    assert "READY never rises" in result.stderr


def test_garbled_and_missing_inputs_fail(tmp_path):
    wave, times = write_run(tmp_path, profile())
    result, figures = run(tmp_path / "absent.txt", times)
    assert result.returncode != 0 and figures == {}
    lines = wave.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    result, figures = run(wave, times)
    assert result.returncode != 0 and "not numeric" in result.stderr
    times.write_text(f"{START} {RISE} {STOP}\n")
    result, figures = run(wave, times)
    assert result.returncode != 0 and "columns" in result.stderr


def test_short_run_fails(tmp_path):
    wave, times = write_run(tmp_path, profile())
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result, figures = run(wave, times)
    assert result.returncode != 0 and "the run covers" in result.stderr
