"""Tests of the calibration run's figures"""

import numpy as np
import pytest

from klovco import calibration_post, measure


def table(code=21, vdd=1.2, stop=460e-9):
    time = np.linspace(0, stop, 4601)
    columns = {"time": time, "i(vsupply)": np.where(time > 420e-9, -5e-3, -2e-3)}
    for bit in range(5):
        columns[f"v(code{bit})"] = np.full_like(time, vdd * ((code >> bit) & 1))
    columns["tail_vsd"] = 0.35 + 0.05 * np.sin(2 * np.pi * 1e9 * time)
    columns["v(done)"] = np.where(time > 230e-9, vdd, 0.0)
    return columns


def test_code_is_read_bit_by_bit():
    for code in (1, 16, 21, 30):
        assert calibration_post.code_at_end(table(code), 1.2) == code


def test_code_between_levels_fails():
    columns = table(21)
    columns["v(code2)"][-5:] = 0.6
    with pytest.raises(measure.MeasureError):
        calibration_post.code_at_end(columns, 1.2)


def test_power_is_the_late_mean_times_supply():
    assert calibration_post.power(table(), 1.2) == pytest.approx(6e-3, rel=0.01)
    assert calibration_post.power(table(), 1.08) == pytest.approx(5.4e-3, rel=0.01)


def test_tail_headroom_takes_the_trough():
    assert calibration_post.tail_headroom(table()) == pytest.approx(0.30, abs=3e-3)


def test_settling_counts_to_done_when_the_swing_enters_first():
    columns = table()
    times = np.linspace(20e-9, 450e-9, 200)
    amplitudes = np.where(times > 50e-9, 0.6, 0.1)
    assert calibration_post.settled(columns, 1.2, times, amplitudes) == pytest.approx(230e-9, abs=0.2e-9)


def test_settling_counts_to_the_swing_when_done_comes_first():
    columns = table()
    times = np.linspace(20e-9, 450e-9, 431)
    amplitudes = np.where(times > 300e-9, 0.6, 0.9)
    assert calibration_post.settled(columns, 1.2, times, amplitudes) == pytest.approx(301e-9, abs=1.1e-9)


def test_settling_without_done_fails():
    columns = table()
    columns["v(done)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        calibration_post.settled(columns, 1.2, np.linspace(20e-9, 450e-9, 50), np.full(50, 0.6))


def tank(amplitude, stop=300e-9, frequency=12e9, points_per_cycle=64):
    """A sine at frequency whose amplitude follows amplitude(time)."""
    time = np.linspace(0, stop, int(stop * frequency * points_per_cycle) + 1)
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time)


def test_least_swing_of_a_steady_sine_is_its_amplitude():
    time, values = tank(lambda time: np.full_like(time, 0.6))
    assert calibration_post.least_swing(time, values, 235e-9) == pytest.approx(0.6, rel=0.005)


def test_least_swing_ignores_noise_at_rest_before_done():
    time, values = tank(lambda time: np.where(time > 60e-9, 0.6, 0.0))
    values = values + np.where(time < 60e-9, 1e-6 * np.cos(2 * np.pi * 200e9 * time), 0.0)
    assert calibration_post.least_swing(time, values, 235e-9) == pytest.approx(0.6, rel=0.005)


def test_least_swing_finds_a_stop_after_done():
    time, values = tank(lambda time: np.where((time > 250e-9) & (time < 260e-9), 0.0, 0.6))
    assert calibration_post.least_swing(time, values, 235e-9) < 0.01


def test_least_swing_skips_a_dip_before_done():
    time, values = tank(lambda time: np.where((time > 200e-9) & (time < 210e-9), 0.1, 0.6))
    assert calibration_post.least_swing(time, values, 235e-9) == pytest.approx(0.6, rel=0.005)


def test_least_swing_takes_the_deeper_dip_in_either_order():
    for first, second in ((0.35, 0.45), (0.45, 0.35)):
        def amplitude(time):
            return np.select([(time > 250e-9) & (time < 254e-9), (time > 270e-9) & (time < 274e-9)],
                             [first, second], 0.6)
        time, values = tank(amplitude)
        assert calibration_post.least_swing(time, values, 235e-9) == pytest.approx(0.35, rel=0.01)


def test_least_swing_without_oscillation_fails():
    time = np.linspace(0, 300e-9, 30001)
    with pytest.raises(measure.MeasureError):
        calibration_post.least_swing(time, np.zeros_like(time), 235e-9)


def test_least_swing_after_the_run_fails():
    time, values = tank(lambda time: np.full_like(time, 0.6))
    with pytest.raises(measure.MeasureError):
        calibration_post.least_swing(time, values, 300e-9)


def test_least_swing_of_unequal_vectors_fails():
    time, values = tank(lambda time: np.full_like(time, 0.6))
    with pytest.raises(measure.MeasureError):
        calibration_post.least_swing(time, values[:-1], 235e-9)


def whole_run(code=21, vdd=1.2):
    columns = table(code, vdd, stop=300e-9)
    time, values = tank(lambda time: np.where(time > 60e-9, 0.6, 0.0) + np.where(time > 240e-9, -0.1, 0.0),
                        stop=300e-9)
    columns = {name: np.interp(time, columns["time"], column) for name, column in columns.items()}
    columns["v(done)"] = np.where(time > 230e-9, vdd, 0.0)
    columns["v(fail)"] = np.zeros_like(time)
    columns["v(xdut.tankp)"], columns["v(xdut.tankn)"] = values / 2, -values / 2
    return columns


def test_figures_print_the_least_swing_after_done():
    lines = calibration_post.figures(whole_run(), 1.2)
    least, = [line for line in lines if line.startswith("least_swing_after_done_v = ")]
    assert float(least.split(" = ")[1]) == pytest.approx(0.5, rel=0.01)


def test_figures_without_done_print_no_least_swing():
    columns = whole_run()
    columns["v(done)"] = np.zeros_like(columns["time"])
    lines = calibration_post.figures(columns, 1.2)
    assert not any(line.startswith("least_swing_after_done_v") for line in lines)
    assert any(line.startswith("no least swing after done") for line in lines)
