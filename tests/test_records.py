"""Tests of the model records' summary and the plots' code trace"""

import importlib.util
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


records = load("model/records.py", "records")
bands = load("klovco/bands.py", "bands")
plots = load("doc/plots.py", "plots")


def test_calibration_code_is_one_above_the_first_clear():
    swings = [0.0] * 12 + [0.1 * step for step in range(1, 21)]
    assert records.calibration_code(swings, 0.55) == 18


def test_calibration_code_stops_at_31():
    swings = [0.0] * 31 + [0.9]
    assert records.calibration_code(swings, 0.5) == 31


def test_no_calibration_code_below_threshold():
    assert records.calibration_code([0.2] * 32, 0.5) is None


def test_summary_takes_the_band_from_the_table():
    # Every band covers here, so the summary names the table's band as covering
    parameters = {"fitted_supply": 1.2, "detector_threshold_swing": 0.5}
    rows = [(control, band, code, 1.2, 12.1e9 - 1e9 * (control - 0.6), 0.02 * code)
            for band in records.BANDS for code in records.CODES for control in records.CONTROLS]
    code, lines, notes = records.summarise("tt", parameters, rows)
    assert code == 27
    assert f"corner tt: calibration band {bands.calibration_band('tt')} covers 11.8 to 12.4 GHz" in lines


def test_code_trace_drops_bit_skew():
    time = np.array([0.0, 10e-9, 10.2e-9, 20e-9, 30e-9])
    code = np.array([16, 31, 24, 24, 24])
    grid, values = plots.hold_code(time, code)
    assert set(values[grid < 10e-9]) == {16}
    assert set(values[grid > 10.3e-9]) == {24}
    assert 31 not in values
