"""Tests of the model's equations and fit"""

import math
import os
import subprocess

import numpy as np
import pytest

from klovco import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARAMETERS = {"line_impedance": 50.0, "line_delay": 12.1e-12, "fixed_capacitance": 170e-15,
              "band0_capacitance": 4e-15, "band1_capacitance": 9e-15, "band2_capacitance": 18e-15,
              "varactor_span": 39e-15, "varactor_middle": 0.47, "varactor_width": 0.08,
              "current_capacitance": -1.5e-13, "unit_current": 82e-6, "tank_resistance": 200.0,
              "pair_knee": 0.2, "pair_cubic": 9e-3, "swing_limit": 1.23, "fitted_supply": 1.2, "temperature": 25.0}


def test_resonance_meets_the_line_equation():
    for capacitance in (100e-15, 200e-15):
        omega = 2 * math.pi * model.resonance(PARAMETERS, capacitance)
        assert math.tan(omega * 12.1e-12) * omega * capacitance * 50 == pytest.approx(1, abs=1e-6)


def test_resonance_falls_with_capacitance():
    # A factor of 2 in C0 moves 12 GHz by far more than a percent
    low, high = model.resonance(PARAMETERS, [200e-15, 100e-15])
    assert high > 1.15 * low


def test_varactor_at_no_swing_is_its_small_signal_curve():
    controls = np.array([0.2, 0.47, 1.0])
    assert np.allclose(model.varactor_large_signal(PARAMETERS, controls, 0.0), model.varactor(PARAMETERS, controls))
    assert model.varactor(PARAMETERS, 0.47) == pytest.approx(39e-15 / 2)


def test_swing_flattens_the_varactor():
    # At the curve's middle the swing averages both ends; at the bottom it reaches up the curve
    middle = model.varactor_large_signal(PARAMETERS, 0.47, [0.0, 0.4])
    bottom = model.varactor_large_signal(PARAMETERS, 0.2, [0.0, 0.4])
    assert middle[1] == pytest.approx(middle[0], rel=0.02)
    assert bottom[1] > 2 * bottom[0]


def test_band_bits_add_their_steps():
    base = model.tank_capacitance(PARAMETERS, 0.6, 0, 0, 0.5)
    steps = [model.tank_capacitance(PARAMETERS, 0.6, band, 0, 0.5) - base for band in (1, 2, 4, 7)]
    assert np.allclose(steps, [4e-15, 9e-15, 18e-15, 31e-15], rtol=1e-9)


def test_swing_starts_where_the_pair_overcomes_the_tank():
    # Start where I / knee equals 1 / R: I = 1 mA, code 12.2 here
    swings = model.steady_swing(PARAMETERS, [12, 13, 31], 1.2)
    assert swings[0] == 0 and swings[1] > 0
    assert swings[2] > swings[1]


def test_free_swing_squared_rises_with_current():
    # A^2 = 4/3 (I / knee - 1 / R) / g3: 0.0608 V^2 a code here
    squares = model.free_swing(PARAMETERS, [14, 20, 31]) ** 2
    assert np.diff(squares) / np.diff([14, 20, 31]) == pytest.approx([4 / 3 * 82e-6 / 0.2 / 9e-3] * 2, rel=1e-9)


def test_supply_limit_rounds_the_swing():
    assert model.limited(PARAMETERS, 0.1, 1.2) == pytest.approx(0.1, rel=1e-3)
    assert model.limited(PARAMETERS, 10.0, 1.2) == pytest.approx(1.23, rel=1e-3)
    assert model.limited(PARAMETERS, 10.0, 1.1) == pytest.approx(1.03, rel=1e-3)


def test_swing_fit_recovers_its_parameters():
    codes = np.array([10, 14, 17, 20, 24, 28, 31])
    swings = model.steady_swing(PARAMETERS, codes, 1.2)
    conductance = 1 / 200 - 31 * 82e-6 / 0.2
    start = dict(PARAMETERS, pair_knee=0.3, pair_cubic=5e-3, swing_limit=1.5)
    fitted = model.fit_swing(start, codes, swings, 1.2, 31, conductance)
    assert fitted["tank_resistance"] == pytest.approx(200, rel=0.01)
    assert fitted["pair_knee"] == pytest.approx(0.2, rel=0.01)
    assert fitted["pair_cubic"] == pytest.approx(9e-3, rel=0.02)


def test_frequency_fit_recovers_its_parameters():
    generator = np.random.default_rng(3)
    controls = np.tile(np.arange(0.2, 1.01, 0.1), 4)
    bands = np.repeat([0, 1, 2, 4], 9)
    codes = np.where(bands == 2, 20, 24)
    swings = generator.uniform(0.5, 0.9, controls.shape)
    frequencies = model.resonance(PARAMETERS, model.tank_capacitance(PARAMETERS, controls, bands, codes, swings))
    start = dict(PARAMETERS, fixed_capacitance=150e-15, band0_capacitance=6e-15, band1_capacitance=12e-15,
                 band2_capacitance=24e-15, varactor_span=40e-15, varactor_middle=0.6, varactor_width=0.25,
                 current_capacitance=0.0)
    fitted = model.fit_frequency(start, controls, bands, codes, swings, frequencies)
    for name in ("fixed_capacitance", "band2_capacitance", "varactor_span", "varactor_middle"):
        assert fitted[name] == pytest.approx(PARAMETERS[name], rel=0.01), name


def test_fit_refuses_too_few_points():
    with pytest.raises(model.FitError):
        model.least_squares(lambda x: x - 1, [0.0, 0.0])


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "tt.txt"
    model.write_parameters(path, PARAMETERS, {"threshold_swing": 0.58}, header=["test"])
    values = model.read_parameters(path)
    assert values["tank_resistance"] == 200.0 and values["detector_threshold_swing"] == 0.58


def test_parameter_file_with_a_missing_name_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(f"{name} 1\n" for name in model.NAMES[:-1]))
    with pytest.raises(model.FitError):
        model.read_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("fixed_capacitance 1e-13 extra\n")
    with pytest.raises(model.FitError):
        model.read_parameters(path)


def test_icarus_model_agrees_with_the_equations(tmp_path):
    # The fit's numpy copy and the SystemVerilog model must give the same figures
    parameters = tmp_path / "parameters.txt"
    model.write_parameters(parameters, PARAMETERS, {"threshold_swing": 0.58})
    points = [(0.2, 0, 31), (0.6, 2, 20), (1.0, 7, 14), (0.45, 5, 8)]
    (tmp_path / "points.txt").write_text("".join(f"{c} {b} {k} 1.2\n" for c, b, k in points))
    image = tmp_path / "table.vvp"
    sources = [os.path.join(ROOT, "model", name) for name in ("klovco_model.sv", "klovco_model_table.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "klovco_model_table", "-o", image, *sources], check=True)
    result = subprocess.run(["vvp", "-n", image, f"+model_parameters={parameters}", f"+points={tmp_path / 'points.txt'}"],
                            capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    assert len(lines) == len(points)
    for (control, band, code), words in zip(points, lines):
        assert float(words[3]) == pytest.approx(float(model.steady_frequency(PARAMETERS, control, band, code, 1.2)), rel=1e-6)
        assert float(words[5]) == pytest.approx(float(model.steady_swing(PARAMETERS, code, 1.2)), abs=1e-5)


def test_icarus_model_without_parameters_stops(tmp_path):
    # The model must not run on its placeholder values
    (tmp_path / "points.txt").write_text("0.6 2 20 1.2\n")
    image = tmp_path / "table.vvp"
    sources = [os.path.join(ROOT, "model", name) for name in ("klovco_model.sv", "klovco_model_table.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "klovco_model_table", "-o", image, *sources], check=True)
    result = subprocess.run(["vvp", "-n", image, f"+points={tmp_path / 'points.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "point 0" not in result.stdout


def test_swing_fit_keeps_an_unused_limit_in_range():
    # Swing that never meets a limit drove swing_limit to 6.1e38 V before the fit was bounded
    free = dict(PARAMETERS, swing_limit=1e30)
    codes = np.array([14, 16, 18, 20, 22, 25, 31])
    swings = model.steady_swing(free, codes, 1.2)
    conductance = 1 / 200 - 31 * 82e-6 / 0.2
    fitted = model.fit_swing(dict(PARAMETERS, swing_limit=1.5), codes, swings, 1.2, 31, conductance)
    low, high = model.BOUNDS["swing_limit"]
    assert low <= fitted["swing_limit"] <= high
    assert np.max(np.abs(model.steady_swing(fitted, codes, 1.2) - swings)) < 0.01


def test_frequency_fit_keeps_capacitance_positive():
    # Band 1 above band 0 in frequency would need a negative bit 0; the fit stops at the range's floor
    controls = np.tile(np.arange(0.2, 1.01, 0.1), 4)
    bands = np.repeat([0, 1, 3, 7], 9)
    codes = np.full(controls.shape, 20)
    swings = np.full(controls.shape, 0.6)
    wrong = dict(PARAMETERS, band0_capacitance=-3e-15)
    frequencies = model.resonance(wrong, model.tank_capacitance(wrong, controls, bands, codes, swings))
    fitted = model.fit_frequency(PARAMETERS, controls, bands, codes, swings, frequencies)
    model.check_bounds(fitted)
    assert fitted["band0_capacitance"] == pytest.approx(model.BOUNDS["band0_capacitance"][0], rel=1e-3)


def test_parameter_file_out_of_range_fails():
    # This case must fail: swing_limit 6.1e38 V lies far outside its range
    with pytest.raises(model.FitError, match="swing_limit"):
        model.read_parameters(os.path.join(ROOT, "tests", "cases", "model_parameters_unbounded_swing_limit.txt"))


def test_out_of_range_parameters_are_not_written(tmp_path):
    with pytest.raises(model.FitError, match="current_capacitance"):
        model.write_parameters(tmp_path / "tt.txt", dict(PARAMETERS, current_capacitance=5e-11), {})


def test_drift_of_a_repeat_is_nil(tmp_path):
    path = tmp_path / "tt.txt"
    model.write_parameters(path, PARAMETERS, {"threshold_swing": 0.58, "threshold_slope": 2.7})
    fresh = model.read_parameters(path)
    assert model.drift(fresh, dict(fresh))[0] == 0


def test_drift_scales_current_capacitance_by_its_bound():
    # Near zero, a change of 1e-13 F/A is 1 % of the bound, not several times its own value
    committed = dict(PARAMETERS, current_capacitance=0.5e-13)
    percent, name = model.drift(committed, dict(PARAMETERS, current_capacitance=1.5e-13))
    assert name == "current_capacitance" and percent == pytest.approx(1.0)


def test_drift_finds_a_stale_band_bit():
    percent, name = model.drift(PARAMETERS, dict(PARAMETERS, band2_capacitance=36e-15))
    assert name == "band2_capacitance" and percent == pytest.approx(50.0)


def test_drift_of_an_unbounded_file_is_huge():
    committed = model.read_parameters(
        os.path.join(ROOT, "tests", "cases", "model_parameters_unbounded_swing_limit.txt"), check=False)
    percent, name = model.drift(committed, dict(committed, swing_limit=1.5))
    assert name == "swing_limit" and percent > 1e30
