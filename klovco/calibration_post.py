"""Figures of a calibration run"""

import os
import sys
from pathlib import Path

import numpy as np

from klovco import measure

ENABLE_AT = 10e-9
WINDOW = (0.4, 0.8)


def code_at_end(table, vdd):
    """The tail code on the test pins over the last nanosecond, which must not move."""
    late = table["time"] >= table["time"][-1] - 1e-9
    bits = []
    for bit in range(5):
        levels = table[f"v(code{bit})"][late]
        if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
            raise measure.MeasureError(f"code{bit} is not at a logic level at the end of the run")
        bits.append(int(levels.mean() > vdd / 2))
    return sum(bit << weight for weight, bit in enumerate(bits))


def done_time(table, vdd):
    """When done first rises through half the supply."""
    edges = measure.rising_crossings(table["time"], table["v(done)"], vdd / 2)
    if not len(edges):
        raise measure.MeasureError("done never rises")
    return float(edges[0])


def settled(table, vdd, times, amplitudes):
    """The later of done and the swing's last entry into the window."""
    return max(done_time(table, vdd), measure.settle_time(times, amplitudes, *WINDOW))


def least_swing(time, values, start):
    """Least swing from start to the end of the run, over windows of 1.25 of the median cycle after start.

    Each window holds a whole cycle, so its half peak-to-peak is the swing there, and a window where
    the oscillation has stopped reads near zero; a cycle-by-cycle measure would take a stopped spell
    and the cycles either side of it as one long cycle. Take the cycle after start alone, since the
    tank at rest crosses zero on its noise far more often."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise measure.MeasureError("time and values differ in shape")
    edges = measure.rising_crossings(time, values)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise measure.MeasureError(f"fewer than three rising zero crossings after {start * 1e9:.1f} ns: no oscillation")
    window = 1.25 * float(np.median(np.diff(edges)))
    if start + window > time[-1]:
        raise measure.MeasureError(f"less than one window of {window * 1e12:.0f} ps after {start * 1e9:.1f} ns")
    least = np.inf
    for begin in np.arange(start, time[-1] - window, window):
        chosen = (time >= begin) & (time <= begin + window)
        part = values[chosen]
        least = min(least, (part.max() - part.min()) / 2)
    return float(least)


def power(table, vdd, last=30e-9):
    """Mean supply power over the last 30 ns, weighted by time."""
    late = table["time"] >= table["time"][-1] - last
    time, current = table["time"][late], table["i(vsupply)"][late]
    return float(-vdd * np.trapezoid(current, time) / (time[-1] - time[0]))


def tail_headroom(table):
    """Least tail Vsd over the last 10 ns, which the DAC units need above their Vdsat."""
    late = table["time"] >= table["time"][-1] - 10e-9
    return float(table["tail_vsd"][late].min())


def figures(table, vdd):
    """The run's figures as printed lines, "name = value", with the swing envelope as progress on stderr."""
    time = table["time"]
    difference = table["v(xdut.tankp)"] - table["v(xdut.tankn)"]

    # Print the swing envelope sparsely as progress
    times, amplitudes = measure.cycle_amplitudes(time, difference)
    for at in np.arange(50e-9, time[-1], 50e-9):
        index = min(np.searchsorted(times, at), len(times) - 1)
        print(f"at {at * 1e9:.0f} ns swing {amplitudes[index]:.3f} V", file=sys.stderr)

    code = code_at_end(table, vdd)
    lines = [f"swing_v = {measure.swing(time, difference, time[-1] - 20e-9, time[-1]):.5g}",
             f"code = {code}",
             f"tail_vsd_mv = {tail_headroom(table) * 1e3:.4g}",
             f"power_mw = {power(table, vdd) * 1e3:.4g}",
             f"done_level = {table['v(done)'][-1] / vdd:.3g}",
             f"fail_level = {table['v(fail)'][-1] / vdd:.3g}"]
    # Take the least swing after done, which a step of the final code that stops the tank shows
    try:
        lines.append(f"least_swing_after_done_v = {least_swing(time, difference, done_time(table, vdd)):.5g}")
    except measure.MeasureError as error:
        lines.append(f"no least swing after done: {error}")
    # Count to the end of the search too, since trials move the swing until done
    try:
        lines.append(f"settle_ns = {(settled(table, vdd, times, amplitudes) - ENABLE_AT) * 1e9:.5g}")
    except measure.MeasureError as error:
        lines.append(f"no settling time: {error}")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for line in figures(measure.read_wrdata(folder / "calibration.txt"), vdd):
        print(line)


if __name__ == "__main__":
    main()
