"""Deck of the calibration bench"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calibration  # noqa: E402

SETTINGS = {"header": "/runs/header.spice", "netlist": "/runs/cells.spice", "vdd": 1.08}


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
