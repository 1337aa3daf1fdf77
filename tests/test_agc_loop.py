# Gain loop figure tests

import numpy as np

from script_run import run_script

PERIOD = 100e-9
START, RISE, FALL, STOP = 0.5e-6, 6e-6, 15e-6, 25e-6


def write_run(folder, level_db, codes=lambda t: 0, ready_at=0.3e-6, vdd=1.8, offset=lambda t: 0.0,
              frequency=1e7, moments=(START, RISE, FALL, STOP)):
    # Write a tone whose amplitude follows level_db(t) in dB against the target, with a code log
    start, stop = moments[0], moments[-1]
    time = np.arange(0, stop + 1e-12, 1e-9)
    target = 0.4 * vdd / 1.8
    amplitude = np.array([target / 2 * 10 ** (level_db(t) / 20) if t >= start else 0.0 for t in time])
    output = amplitude * np.sin(2 * np.pi * frequency * (time - start)) + np.array([offset(t) for t in time])
    ready = np.where(time >= ready_at, vdd, 0.0)
    code = np.array([codes(t) for t in time], dtype=int)
    bits = [np.where((code >> index) & 1, vdd, 0.0) for index in range(8)]
    table = np.column_stack([time, output, ready, *bits])
    wave = folder / "wave.txt"
    np.savetxt(wave, table, fmt="%.9e")
    times = folder / "times.txt"
    times.write_text(" ".join(f"{value:.9g}" for value in (frequency, *moments)) + "\n")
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
    times.write_text(f"1e7 {START} {RISE} {STOP}\n")
    result, figures = run(wave, times)
    assert result.returncode != 0 and "columns" in result.stderr


def test_short_run_fails(tmp_path):
    wave, times = write_run(tmp_path, profile())
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result, figures = run(wave, times)
    assert result.returncode != 0 and "the run covers" in result.stderr


def pulse(begin, end, height, base=0.0):
    return lambda t: base + (height if begin <= t < end else 0.0)


def test_dc_offset_keeps_its_sign(tmp_path):
    for offset in (0.012, -0.012):
        wave, times = write_run(tmp_path, lambda t: 0.0, offset=lambda t, offset=offset: offset)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["dc_mv"] - offset * 1e3) < 0.05


def test_dc_step_inside_guard_is_ignored(tmp_path):
    # A 60 mV pulse over 4 mV, 0.5 to 1.5 us after the start and after each step
    for moment in (START, RISE, FALL):
        offset = pulse(moment + 0.5e-6, moment + 1.5e-6, 0.06, base=0.004)
        wave, times = write_run(tmp_path, lambda t: 0.0, offset=offset)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["dc_mv"] - 4.0) < 0.05


def test_dc_step_outside_guard_is_caught(tmp_path):
    # The same pulse 2.5 to 3.5 us after each
    for moment in (START, RISE, FALL):
        offset = pulse(moment + 2.5e-6, moment + 3.5e-6, 0.06, base=0.004)
        wave, times = write_run(tmp_path, lambda t: 0.0, offset=offset)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["dc_mv"] - 64.0) < 0.05


def test_dc_guard_ends_at_two_us(tmp_path):
    # A 30 mV pulse one period long is left out 1.9 us after the rise and counted from 2.0 us
    for begin, expected in ((RISE + 1.9e-6, 0.0), (RISE + 2.0e-6, 30.0)):
        offset = pulse(begin, begin + 0.1e-6, 0.03)
        wave, times = write_run(tmp_path, lambda t: 0.0, offset=offset)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["dc_mv"] - expected) < 0.3


def test_larger_dc_excursion_wins_in_both_orders(tmp_path):
    # Excursions in the first weak window and after the fall, of unequal size and sign
    for early, late, expected in ((0.03, -0.05, -50.0), (-0.05, 0.03, -50.0),
                                  (0.05, -0.03, 50.0), (-0.03, 0.05, 50.0)):
        offset = lambda t, early=early, late=late: pulse(START + 3e-6, START + 4e-6, early)(t) + \
            pulse(FALL + 3e-6, FALL + 4e-6, late)(t)
        wave, times = write_run(tmp_path, lambda t: 0.0, offset=offset)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["dc_mv"] - expected) < 0.05


def test_amplitude_step_inside_a_period_is_no_dc(tmp_path):
    # At 7 MHz the rise falls half way through a period, where a 10 dB step alone would read -128 mV
    level = lambda t: 10.0 if RISE <= t < RISE + 1e-6 else 0.0
    wave, times = write_run(tmp_path, level, frequency=7e6)
    result, figures = run(wave, times)
    assert result.returncode == 0, result.stderr
    assert abs(figures["dc_mv"]) < 0.1
    assert abs(figures["attack_us"] - 1.0) < 0.15


def test_tone_period_follows_the_frequency(tmp_path):
    # 3 and 30 MHz give 333.3 and 33.3 points a period, and the run ends inside a period
    moments = (START, 12.3e-6)
    for frequency, offset in ((3e6, 0.012), (3e6, -0.012), (3e7, 0.012)):
        wave, times = write_run(tmp_path, lambda t: 1.0, offset=lambda t, offset=offset: offset,
                                frequency=frequency, moments=moments)
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert set(figures) == {"level_db", "ripple_db", "dc_mv"}
        assert abs(figures["level_db"] - 1.0) < 0.02
        assert figures["ripple_db"] < 0.02
        assert abs(figures["dc_mv"] - offset * 1e3) < 0.05


def test_steady_tone_level_and_ripple(tmp_path):
    # A 20 MHz tone settling from +10 dB to -1.5 dB, with a 0.4 dB square wobble over the last 5 us
    settle = ramp(START, 10.0, -1.5, 3e-6)
    level = lambda t: settle(t) + (0.4 * np.sign(np.sin(2 * np.pi * t / 1e-6 + 0.3)) if t >= 6e-6 else 0.0)
    wave, times = write_run(tmp_path, level, frequency=2e7, moments=(START, 12e-6))
    result, figures = run(wave, times)
    assert result.returncode == 0, result.stderr
    assert abs(figures["level_db"] - -1.5) < 0.05
    assert abs(figures["ripple_db"] - 0.8) < 0.05


def test_tone_range_ends_are_accepted(tmp_path):
    for frequency in (1e6, 5e7):
        wave, times = write_run(tmp_path, lambda t: -2.0, frequency=frequency, moments=(START, 8e-6))
        result, figures = run(wave, times)
        assert result.returncode == 0, result.stderr
        assert abs(figures["level_db"] - -2.0) < 0.05


def test_tone_outside_range_fails(tmp_path):
    wave, times = write_run(tmp_path, lambda t: 0.0, moments=(START, 8e-6))
    for frequency in (0.9e6, 51e6, -1e7):
        times.write_text(f"{frequency:g} {START} 8e-6\n")
        result, figures = run(wave, times)
        assert result.returncode != 0 and figures == {}
        assert "outside 1 to 50 MHz" in result.stderr


def test_unsettled_steady_tone_fails(tmp_path):
    wave, times = write_run(tmp_path, lambda t: 3.0, frequency=2e7, moments=(START, 8e-6))
    result, figures = run(wave, times)
    assert result.returncode != 0
    assert "still outside" in result.stderr
    assert figures == {}


def test_wrong_times_fail(tmp_path):
    wave, times = write_run(tmp_path, profile())
    cases = (
        (f"{START} {RISE} {FALL} {STOP}", "has 4 columns, not 3 or 5"),
        (f"1e7 {STOP}", "has 2 columns"),
        (f"1e7 {START} {RISE} {FALL} {STOP} 30e-6", "has 6 columns"),
        (f"1e7 {START} {RISE} {FALL} {STOP}\n1e7 {START} {RISE} {FALL} {STOP}", "2 lines, not one"),
        (f"1e7 {START} {STOP}\n1e7 {START} {RISE} {FALL} {STOP}", "line 2 has 5 columns, not 3"),
        (f"1e7 {START} 6u {FALL} {STOP}", "line 1 is not numeric"),
        (f"1e7 {START} {RISE} inf {STOP}", "NaN or infinity"),
        (f"1e7 {START} {FALL} {RISE} {STOP}", "settled windows"),
        (f"1e7 {START} 5e-6", "settled window"),
        ("", "no data"),
    )
    for text, message in cases:
        times.write_text(text + "\n")
        result, figures = run(wave, times)
        assert result.returncode != 0 and figures == {}, text
        assert message in result.stderr, (text, result.stderr)


def test_missing_times_fails(tmp_path):
    wave, times = write_run(tmp_path, profile())
    result, figures = run(wave, tmp_path / "absent.txt")
    assert result.returncode != 0 and figures == {}
    assert "can't read" in result.stderr


def test_wave_with_infinity_or_backward_time_fails(tmp_path):
    wave, times = write_run(tmp_path, profile())
    lines = wave.read_text().splitlines()
    for index, column, value, message in ((200, 1, "inf", "line 201 holds NaN or infinity"),
                                          (300, 0, "2.5e-07", "does not rise")):
        garbled = list(lines)
        fields = garbled[index].split()
        fields[column] = value
        garbled[index] = " ".join(fields)
        wave.write_text("\n".join(garbled) + "\n")
        result, figures = run(wave, times)
        assert result.returncode != 0 and figures == {}
        assert message in result.stderr, result.stderr
