"""Frequency and swing from ngspice waveforms"""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure asked for."""


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name.

    The first column is the scale, time or frequency."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: the header does not start with time or frequency (wr_vecnames and wr_singlescale unset?)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {len(names)} (truncated file?)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")

    # Refuse a scale that steps back, as a file joined from two runs would
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: {names[0]} steps back")

    # Keep the last of rows whose scale is equal as printed
    # ngspice takes steps under 1e-17 s around a logic event, which wrdata's 11 digits print as one time.
    table = table[np.append(steps > 0, True)]
    return {name: table[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """Vectors of a real-valued ngspice raw file written with filetype=ascii, keyed by name."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, only real plots are read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no count of variables or points") from None
    names = [line.split()[1] for line in lines[number + 1:number + 1 + count]]
    if len(names) != count or lines[number + 1 + count].strip() != "Values:":
        raise MeasureError(f"{path}: the Variables section does not hold {count} names")
    words = " ".join(lines[number + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values, not {points * (count + 1)} (truncated file?)")
    try:
        table = np.array(words, float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the points are not numbered in order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def _window(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    chosen = (time >= start) & (time <= stop)
    return time[chosen], values[chosen]


def rising_crossings(time, values, level=0.0):
    """Times where values cross level going up, interpolated between samples."""
    time, values = np.asarray(time, float), np.asarray(values, float) - level
    below, above = values[:-1] < 0, values[1:] >= 0
    index = np.nonzero(below & above)[0]
    share = -values[index] / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_frequencies(time, values):
    """(mid times, Hz) of each whole cycle between rising zero crossings."""
    edges = rising_crossings(time, values)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising zero crossings: no oscillation")
    return (edges[1:] + edges[:-1]) / 2, 1.0 / np.diff(edges)


def frequency(time, values, start, stop):
    """Mean frequency in the window, from its first to its last rising zero crossing."""
    edges = rising_crossings(*_window(time, values, start, stop))
    if len(edges) < 3:
        raise MeasureError(f"fewer than three rising zero crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def trapezoidal_ratio(time, frequency, start, stop):
    """Phase that trapezoidal integration turns a resonance by over the window, against the true phase.

    Each step h turns a lossless resonance at omega by 2 atan(omega h / 2), not omega h, so a simulated
    oscillator runs slow by this ratio whatever its steps were. Divide a measured frequency by it."""
    time = np.asarray(time, float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("fewer than two time points")
    steps = np.diff(time)
    chosen = (time[1:] > start) & (time[:-1] < stop)
    if not chosen.any():
        raise MeasureError(f"no time step between {start:g} and {stop:g} s")
    turns = 2 * math.pi * frequency * steps[chosen]
    return float(np.sum(2 * np.arctan(turns / 2)) / np.sum(turns))


def corrected_frequency(time, values, start, stop):
    """Mean frequency in the window, corrected for trapezoidal integration's phase error."""
    measured = frequency(time, values, start, stop)
    corrected = measured
    # Take the ratio at the corrected frequency, which two passes reach within 1e-7
    for _ in range(2):
        corrected = measured / trapezoidal_ratio(time, corrected, start, stop)
    return corrected


def corrected_cycle_frequencies(time, values):
    """(mid times, Hz) of each whole cycle, each corrected for trapezoidal integration's phase error.

    Uses the series 2 atan(x / 2) = x - x^3 / 12, whose next term is below 1e-6 of x at x = 0.2."""
    time = np.asarray(time, float)
    middles, frequencies = cycle_frequencies(time, values)
    edges = rising_crossings(time, values)
    steps = np.diff(time)
    cubes = np.concatenate([[0.0], np.cumsum(steps ** 3)])
    cumulative = np.interp(edges, time, cubes)
    shares = np.diff(cumulative) / np.diff(edges)
    corrected = frequencies
    for _ in range(2):
        corrected = frequencies / (1 - (2 * math.pi * corrected) ** 2 * shares / 12)
    return middles, corrected


def cycle_amplitudes(time, values):
    """(mid times, peak) of each whole cycle: half the cycle's peak-to-peak."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    edges = np.searchsorted(time, rising_crossings(time, values))
    if len(edges) < 2:
        raise MeasureError("fewer than two rising zero crossings: no oscillation")
    middles, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        part = values[first:last + 1]
        middles.append((time[first] + time[last]) / 2)
        peaks.append((part.max() - part.min()) / 2)
    return np.array(middles), np.array(peaks)


def swing(time, values, start, stop):
    """Mean differential peak swing of the whole cycles in the window."""
    times, peaks = cycle_amplitudes(*_window(time, values, start, stop))
    if len(peaks) < 2:
        raise MeasureError(f"fewer than two whole cycles between {start:g} and {stop:g} s")
    return float(peaks.mean())


def settle_time(times, amplitudes, low, high):
    """When the amplitude last entered [low, high] and stayed there to the end."""
    times, amplitudes = np.asarray(times, float), np.asarray(amplitudes, float)
    if not len(times):
        raise MeasureError("no cycles to judge settling on")
    outside = np.nonzero((amplitudes < low) | (amplitudes > high))[0]
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise MeasureError(f"the amplitude ends at {amplitudes[-1]:.4g}, outside {low:g} to {high:g}")
    return float(times[outside[-1] + 1])


def tuning_gain(vctrl, freq, smoothing=0.05):
    """(mean, peak) magnitude of df/dvctrl in Hz/V over the control's range.

    The peak is taken from a local straight-line fit over a window of smoothing volts, which spans many
    cycles, so one cycle's jitter does not read as gain."""
    vctrl, freq = np.asarray(vctrl, float), np.asarray(freq, float)
    if vctrl.shape != freq.shape or len(vctrl) < 8:
        raise MeasureError("too few cycles for a tuning gain")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    span = vctrl[-1] - vctrl[0]
    if span <= 2 * smoothing:
        raise MeasureError(f"the control moved only {span:.3g} V")

    # Take the ends' frequencies from fits over one window each
    def level(at):
        near = np.abs(vctrl - at) <= smoothing / 2
        if near.sum() < 3:
            raise MeasureError(f"too few cycles near {at:.3g} V")
        slope, offset = np.polyfit(vctrl[near] - at, freq[near], 1)
        return offset

    low_end, high_end = vctrl[0] + smoothing / 2, vctrl[-1] - smoothing / 2
    mean = abs(level(high_end) - level(low_end)) / (high_end - low_end)
    slopes = []
    for centre in np.arange(low_end, high_end + 1e-12, smoothing / 4):
        near = np.abs(vctrl - centre) <= smoothing / 2
        if near.sum() >= 3:
            slopes.append(abs(np.polyfit(vctrl[near] - centre, freq[near], 1)[0]))
    if not slopes:
        raise MeasureError("no window held enough cycles for a slope")
    peak = max(slopes)
    if not (math.isfinite(mean) and math.isfinite(peak)):
        raise MeasureError("the tuning gain is not finite")
    return float(mean), float(peak)
