"""Calibration band of each corner"""

import os

from klovco.measure import MeasureError

PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "bands.txt")


class BandError(MeasureError):
    """The corner has no band in the table, or the table is garbled."""


def read(path=PATH):
    """The table of corner names and bands."""
    table = {}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2 or not words[1].isdigit() or not 0 <= int(words[1]) <= 7:
                raise BandError(f"{path}:{number}: not a corner and a band 0 to 7")
            if words[0] in table:
                raise BandError(f"{path}:{number}: corner {words[0]} is listed twice")
            table[words[0]] = int(words[1])
    return table


def calibration_band(corner, path=PATH):
    """The band that calibration runs in at this corner."""
    table = read(path)
    if corner not in table:
        raise BandError(f"{path} gives no band for corner {corner}")
    return table[corner]
