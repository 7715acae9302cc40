"""Deck of the calibration bench"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calibration  # noqa: E402
import pytest  # noqa: E402
from klovco import measure  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "calibration_cells.spice")
SETTINGS = {"header": "/runs/header.spice", "netlist": CELLS, "vdd": 1.08}


def test_top_level_names_the_image_by_its_link():
    text = calibration.top_level()
    assert 'sim_args=["./klovco_cal.vvp"]' in text
    assert "$ROOT" not in text
    assert ".include" not in text.lower()
    assert text.count(".subckt klovco_logic ") == 1 and text.count(".subckt klovco ") == 1


def test_deck_sets_the_band_bits_and_the_threshold():
    deck = calibration.deck(SETTINGS, 5, -0.02)
    assert "vband0 band0_far 0 1.08" in deck
    assert "vband1 band1_far 0 0" in deck
    assert "vband2 band2_far 0 1.08" in deck
    assert "vthr_source vthr_far 0 0.73" in deck


def test_deck_loosens_the_tolerance_after_the_header():
    deck = calibration.deck(SETTINGS, 4, 0.0)
    assert deck.index(".include /runs/header.spice") < deck.index(f".option reltol={calibration.RELTOL:g}")


def test_units_are_found_one_a_bit_by_their_terminals():
    assert calibration.dac_units(CELLS) == ["x2", "x3", "x5", "x6", "x7"]


def test_a_core_short_of_a_bit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(line for line in open(CELLS) if not line.startswith("X7")))
    with pytest.raises(measure.MeasureError):
        calibration.dac_units(str(netlist))


def test_a_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(measure.MeasureError):
        calibration.dac_units(str(netlist))
