"""Tests of the waveform measurements"""

import numpy as np
import pytest

from klovco import measure


def sine(frequency=12.1e9, amplitude=0.5, stop=5e-9, step=2e-12, phase=0.3):
    time = np.arange(0, stop, step)
    # Jitter the time steps as ngspice's own step control does
    time = time + np.random.default_rng(7).uniform(-0.3, 0.3, len(time)) * step
    time[0] = 0.0
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_frequency_of_known_sines():
    for hertz in (6.05e9, 12.1e9):
        time, values = sine(hertz)
        assert measure.frequency(time, values, 1e-9, 5e-9) == pytest.approx(hertz, rel=1e-3)


def test_swing_is_the_peak_not_peak_to_peak():
    time, values = sine(amplitude=0.55)
    assert measure.swing(time, values, 1e-9, 5e-9) == pytest.approx(0.55, rel=0.01)


def test_crossings_are_rising_edges_only():
    time, values = sine(phase=0.0)
    edges = measure.rising_crossings(time, values)
    period = 1 / 12.1e9
    assert np.allclose(np.diff(edges), period, rtol=1e-3)
    assert np.all(np.interp(edges + period / 4, time, values) > 0.4)


def test_inverted_signal_gives_the_same_frequency_and_swing():
    time, values = sine()
    assert measure.frequency(time, -values, 1e-9, 5e-9) == pytest.approx(measure.frequency(time, values, 1e-9, 5e-9), rel=1e-3)
    assert measure.swing(time, -values, 1e-9, 5e-9) == pytest.approx(0.5, rel=0.01)


def test_no_oscillation_fails():
    time = np.linspace(0, 5e-9, 2000)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, 1e-3 + 0 * time, 0, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.swing(time, 1e-3 + 0 * time, 0, 5e-9)


def test_settle_time_on_a_rising_and_a_falling_envelope():
    times = np.linspace(0, 400e-9, 401)
    rising = np.minimum(times / 200e-9 * 0.6, 0.6)
    falling = np.maximum(1.2 - times / 200e-9 * 0.6, 0.6)
    assert measure.settle_time(times, rising, 0.4, 0.8) == pytest.approx(134e-9, abs=1.5e-9)
    assert measure.settle_time(times, falling, 0.4, 0.8) == pytest.approx(134e-9, abs=1.5e-9)


def test_settle_time_fails_when_the_envelope_ends_outside():
    times = np.linspace(0, 400e-9, 401)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, times / 400e-9 * 0.9, 0.4, 0.8)


def test_tuning_gain_of_a_straight_line_either_sign():
    vctrl = np.linspace(0.2, 1.0, 500)
    for slope in (1.3e9, -1.3e9):
        mean, peak = measure.tuning_gain(vctrl, 12e9 + slope * (vctrl - 0.2))
        assert mean == pytest.approx(1.3e9, rel=1e-3)
        assert peak == pytest.approx(1.3e9, rel=1e-3)


def test_tuning_gain_finds_the_steep_part_at_either_end():
    vctrl = np.linspace(0.2, 1.0, 800)
    steep_late = np.where(vctrl < 0.6, 0.5e9 * (vctrl - 0.2), 0.2e9 + 2.5e9 * (vctrl - 0.6))
    steep_early = np.where(vctrl < 0.6, 2.5e9 * (vctrl - 0.2), 1.0e9 + 0.5e9 * (vctrl - 0.6))
    for curve in (steep_late, steep_early):
        mean, peak = measure.tuning_gain(vctrl, 12e9 - curve)
        assert mean == pytest.approx(1.5e9, rel=0.01)
        assert peak == pytest.approx(2.5e9, rel=0.01)


def test_wrdata_round_trip(tmp_path):
    time, values = sine()
    table = measure.read_wrdata(write_wrdata(tmp_path / "wave.txt", {"time": time, "v(tankp)": values}))
    assert measure.frequency(table["time"], table["v(tankp)"], 1e-9, 5e-9) == pytest.approx(12.1e9, rel=1e-3)


def test_truncated_wrdata_fails(tmp_path):
    time, values = sine()
    path = write_wrdata(tmp_path / "wave.txt", {"time": time, "v(tankp)": values})
    path.write_text(path.read_text()[:-20])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path)


def test_garbled_wrdata_fails(tmp_path):
    time, values = sine()
    path = write_wrdata(tmp_path / "wave.txt", {"time": time, "v(tankp)": values})
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path)


def test_wrdata_stepping_back_fails(tmp_path):
    time, values = sine()
    time[200] = time[150]
    path = write_wrdata(tmp_path / "wave.txt", {"time": time, "v(tankp)": values})
    with pytest.raises(measure.MeasureError, match="steps back"):
        measure.read_wrdata(path)


def test_wrdata_keeps_last_of_equal_times(tmp_path):
    time, values = sine()
    time[101] = time[100]
    values[100] = 5.0
    table = measure.read_wrdata(write_wrdata(tmp_path / "wave.txt", {"time": time, "v(tankp)": values}))
    assert len(table["time"]) == len(time) - 1
    assert 5.0 not in table["v(tankp)"]
    assert np.all(np.diff(table["time"]) > 0)


def test_wrdata_without_header_fails(tmp_path):
    time, values = sine()
    path = write_wrdata(tmp_path / "wave.txt", {"time": time, "v(tankp)": values})
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


RAW = """Title: noise probe
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_r1\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+09
\t2.0e-09
\t3.0e-09
 1\t2.0e+09
\t4.0e-09
\t5.0e-09
"""


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    table = measure.read_raw(path)
    assert list(table) == ["frequency", "onoise_r1", "onoise_spectrum"]
    assert table["frequency"][1] == 2e9
    assert table["onoise_r1"][1] == 4e-9 and table["onoise_spectrum"][0] == 3e-9


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[:-12])
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_raw(path)


def test_complex_raw_file_is_refused(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(measure.MeasureError, match="real"):
        measure.read_raw(path)


def trapezoidal_tank(hertz, mean_step, stop=6e-9, seed=3):
    """A lossless LC tank integrated by the trapezoidal rule on uneven steps, as ngspice would."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, int(stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    omega = 2 * np.pi * hertz
    state = np.array([0.5, 0.0])
    values = [state[0]]
    for step in steps:
        # x' = y, y' = -omega^2 x, solved implicitly over the step
        system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]]) * step / 2
        state = np.linalg.solve(np.eye(2) - system, (np.eye(2) + system) @ state)
        values.append(state[0])
    return time, np.array(values)


@pytest.mark.parametrize("mean_step", [0.5e-12, 1.5e-12, 2.5e-12])
def test_corrected_frequency_undoes_the_trapezoidal_rule(mean_step):
    time, values = trapezoidal_tank(12e9, mean_step)
    measured = measure.frequency(time, values, 1e-9, 6e-9)
    # The rule runs slow by about (omega h)^2 / 12, which the correction must remove
    assert measured < 12e9 * (1 - (2 * np.pi * 12e9 * mean_step) ** 2 / 24)
    assert measure.corrected_frequency(time, values, 1e-9, 6e-9) == pytest.approx(12e9, rel=2e-5)


def test_corrected_cycle_frequencies_undo_the_trapezoidal_rule():
    time, values = trapezoidal_tank(12e9, 2e-12)
    _, plain = measure.cycle_frequencies(time, values)
    _, corrected = measure.corrected_cycle_frequencies(time, values)
    assert plain.mean() < 12e9 * 0.998
    assert corrected.mean() == pytest.approx(12e9, rel=5e-5)


def test_fine_steps_need_almost_no_correction():
    time, values = sine(12.1e9, step=0.05e-12, stop=2e-9)
    assert measure.trapezoidal_ratio(time, 12.1e9, 0, 2e-9) == pytest.approx(1, abs=1e-5)


def test_correction_outside_the_run_fails():
    time, values = sine()
    with pytest.raises(measure.MeasureError, match="no time step"):
        measure.trapezoidal_ratio(time, 12e9, 6e-9, 7e-9)
