"""Active devices of the noise bench"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402
from klovco import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_schematic_gives_the_pair_and_the_units():
    assert noise.active_devices(os.path.join(ROOT, "cells", "vco_core.spice")) == [
        "xpairp", "xpairn", "xunit0", "xunit1", "xunit2", "xunit3", "xunit4"]


def test_extraction_gives_each_finger_on_the_tail():
    # Keep the shorted dummy, which carries no current and so no noise
    assert noise.active_devices(os.path.join(CASES, "noise_core_extracted.spice")) == ["x5", "x25", "x33", "x36", "x40"]


def test_a_core_without_units_fails():
    with pytest.raises(measure.MeasureError, match="not the pair's and the units'"):
        noise.active_devices(os.path.join(CASES, "noise_core_no_units.spice"))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(measure.MeasureError, match="holds no vco_core"):
        noise.active_devices(os.path.join(CASES, "bands_two_corners.txt"))
