"""Calibration band table"""

import os

import pytest

from klovco import bands

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_each_corner_has_its_own_band():
    assert bands.calibration_band("tt", case("bands_two_corners.txt")) == 4
    assert bands.calibration_band("ss_hot", case("bands_two_corners.txt")) == 2


def test_the_project_table_gives_every_sign_off_corner_and_crossing():
    assert sorted(bands.read()) == ["ff_cold", "ff_hot", "ff_wcs", "ss_bcs", "ss_cold", "ss_hot", "tt"]


def test_a_corner_not_listed_fails():
    with pytest.raises(bands.BandError, match="no band for corner nokit"):
        bands.calibration_band("nokit", case("bands_two_corners.txt"))


@pytest.mark.parametrize("name, message", [("bands_garbled.txt", "not a corner and a band"),
                                           ("bands_out_of_range.txt", "not a corner and a band"),
                                           ("bands_corner_twice.txt", "listed twice")])
def test_a_garbled_table_fails(name, message):
    with pytest.raises(bands.BandError, match=message):
        bands.read(case(name))


def test_a_missing_table_fails():
    with pytest.raises(OSError):
        bands.read(case("bands_missing.txt"))
