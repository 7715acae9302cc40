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
