"""Tuning range and gain of the core with its loads"""

import os
import random
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import measure, ngspice  # noqa: E402

TRIM_BAND = 4
TRIM_CONTROL = 0.6
THRESHOLD = 0.15
DETECTOR_GAIN = 0.3
THRESHOLD_SHIFTS = {"lower_threshold": -0.02, "upper_threshold": 0.02}
START_SWING = 0.05
CODES = 32
BANDS = 8

CONTROL_LOW, CONTROL_HIGH = 0.2, 1.0
HOLD = 10e-9
RAMP = 40e-9
END_HOLD = 2e-9
EDGE = 50e-12

# Frequency range that a band must cover, from the specification
COVER_LOW, COVER_HIGH = 11.8e9, 12.4e9


def trip_swing(shift):
    """Differential peak swing at which the comparator trips, for a threshold moved by shift."""
    return (THRESHOLD + shift) / DETECTOR_GAIN


def dwell(code):
    # Dwell longest near start-up, where the tank grows slowly from its kick, and 8 ns above it,
    # where the mirror gate recovers from a bit that turns on
    return 12e-9 if 8 <= code <= 20 else 4e-9 if code < 8 else 8e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def digital_source(name, vdd, schedule):
    """PWL points of a logic input that takes the given (time, level) values with real edges."""
    points, level = [(0.0, vdd * schedule[0][1])], schedule[0][1]
    for time, value in schedule[1:]:
        if value != level:
            points += [(time, vdd * level), (time + EDGE, vdd * value)]
            level = value
    return f"v{name} {name}_source 0 {pwl(points)}"


def circuit(settings, tail_schedules, band, control_points, kicks):
    """Core, lines, loads and sources; tail_schedules holds one (time, level) list per bit."""
    vdd = settings["vdd"]
    lines = [ngspice.includes(settings, standard_cells=True), ""]

    lines += ["* supplies and references",
              f"vsupply vdd_source 0 {vdd}",
              "rsupply vdd_source vdd 0.2",
              "iref iref 0 50u",
              "vdet_source vdet_source 0 0.6",
              "rdet vdet_source vdet 1k",
              f"vthr_source vthr_source 0 {0.6 + THRESHOLD}",
              "rthr vthr_source vthr 1k",
              f"vcontrol vctrl_source 0 {pwl(control_points)}",
              "rcontrol vctrl_source vctrl 1k", ""]

    # Drive each logic input through one kit inverter, so the sources carry the inverted level
    lines.append("* tail and band inputs, 50 ohm sources into kit inverters")
    for bit, schedule in enumerate(tail_schedules):
        inverted = [(time, 1 - level) for time, level in schedule]
        lines += [digital_source(f"tail{bit}", vdd, inverted),
                  f"rtail{bit} tail{bit}_source tailb{bit} 50",
                  f"xtaildrive{bit} tail{bit} tailb{bit} vdd 0 sg13g2_inv_1"]
    for bit in range(3):
        lines += [digital_source(f"band{bit}", vdd, [(0.0, 1 - ((band >> bit) & 1))]),
                  f"rband{bit} band{bit}_source bandb{bit} 50",
                  f"xbanddrive{bit} band{bit} bandb{bit} vdd 0 sg13g2_inv_2"]

    lines += ["", "* oscillator",
              "xcore vdd 0 tankp tankn vctrl iref tail0 tail1 tail2 tail3 tail4 band0 band1 band2 vco_core",
              "xlinep tankp 0 tline",
              "xlinen tankn 0 tline", "",
              "* loads on the tank: detector and buffer, with their bias",
              "xbias vdd 0 iref nbias bias",
              "xdetector vdd 0 tankp tankn vdet vthr nbias det ref peak_detector",
              "xbuffer vdd 0 tankp tankn outp outn nbias buffer",
              "* 5.7 um square, 50 fF per buffer output",
              "xoutloadp outp 0 cap_cmim w=5.7u l=5.7u",
              "xoutloadn outn 0 cap_cmim w=5.7u l=5.7u", ""]

    # Kick one tank node with seeded 20 ps pulses
    points = [(0.0, 0.0)]
    for time, amplitude in kicks:
        points += [(time, 0.0), (time + 5e-12, amplitude), (time + 25e-12, amplitude), (time + 30e-12, 0.0)]
    lines += ["* start-up kick", f"ikick 0 tankp {pwl(points)}"]
    return "\n".join(lines)


def transient(name, body, stop):
    deck = "\n".join([
        f"* klovco tuning, {name}",
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn) v(vctrl) v(xcore.tail)",
        f"tran 2p {stop:.6g} 0 2p",
        "let differential = v(tankp) - v(tankn)",
        "let control = v(vctrl)",
        "let tail = v(xcore.tail)",
        f"wrdata {name}.txt differential control tail",
        ".endc",
        ".end"])
    path, = ngspice.run(name, deck, outputs=[f"{name}.txt"])
    return measure.read_wrdata(path)


def window_swing(time, values, start, stop):
    """Swing in the window; half the peak-to-peak where the tank does not oscillate."""
    try:
        return measure.swing(time, values, start, stop)
    except measure.MeasureError:
        chosen = (time >= start) & (time <= stop)
        if chosen.sum() < 2:
            raise
        return float((values[chosen].max() - values[chosen].min()) / 2)


def trim(settings, generator):
    """Step the tail code 0 to 31 at the trim band and return the swing of each code."""
    starts, time = [], 0.0
    for code in range(CODES):
        starts.append(time)
        time += dwell(code)
    stop = time
    schedules = [[(start, (code >> bit) & 1) for code, start in enumerate(starts)] for bit in range(5)]

    # Kick every code step, since a kick given below start-up has died out by the time a code can start
    # the tank, and kick it after the worst of the mirror's dip, which would swallow the kick
    kicks = [(start + min(3e-9, dwell(code) / 4) + generator.uniform(0.0, 0.5e-9), generator.uniform(2e-6, 5e-6))
             for code, start in enumerate(starts)]
    body = circuit(settings, schedules, TRIM_BAND, [(0.0, TRIM_CONTROL), (stop, TRIM_CONTROL)], kicks)
    ngspice.progress(f"trim: codes 0 to {CODES - 1} at band {TRIM_BAND}, vctrl {TRIM_CONTROL} V, {stop * 1e9:.0f} ns")
    data = transient("trim", body, stop)

    swings, tail = [], []
    for code, start in enumerate(starts):
        end = start + dwell(code)
        swings.append(window_swing(data["time"], data["differential"], end - 2e-9, end - 50e-12))
        chosen = (data["time"] >= end - 2e-9) & (data["time"] <= end)
        tail.append(float(data["tail"][chosen].mean()))
        ngspice.progress(f"trim: code {code:2d} swing {swings[-1]:.3f} V, tail node {tail[-1]:.3f} V")
    return swings, tail


def codes_from_table(swings):
    """Start code, and trip and final codes for each threshold shift."""
    oscillating = [code for code in range(CODES) if all(swing >= START_SWING for swing in swings[code:])]
    if not oscillating:
        raise measure.MeasureError("the tank does not oscillate at code 31")
    result = {"start_code": oscillating[0]}
    for name, shift in [("trip_code", 0.0)] + [(f"trip_code_{key}", value) for key, value in THRESHOLD_SHIFTS.items()]:
        reached = [code for code in range(CODES) if swings[code] >= trip_swing(shift)]
        if not reached:
            raise measure.MeasureError(f"no code reaches the trip swing of {trip_swing(shift):.3f} V")
        result[name] = reached[0]
    for key in THRESHOLD_SHIFTS:
        result[f"final_code_{key}"] = min(result[f"trip_code_{key}"] + 1, CODES - 1)
    return result


def tuning_run(settings, generator, band, code):
    """Hold vctrl low, ramp it to the top and return the band's figures."""
    name = f"band{band}_code{code}"
    stop = HOLD + RAMP + END_HOLD
    schedules = [[(0.0, (code >> bit) & 1)] for bit in range(5)]
    control = [(0.0, CONTROL_LOW), (HOLD, CONTROL_LOW), (HOLD + RAMP, CONTROL_HIGH), (stop, CONTROL_HIGH)]
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    data = transient(name, circuit(settings, schedules, band, control, kicks), stop)
    time, differential = data["time"], data["differential"]

    # Check that the tank runs before the ramp
    settled = window_swing(time, differential, HOLD - 2e-9, HOLD)
    if settled < 0.1:
        raise measure.MeasureError(f"{name}: swing {settled:.3f} V before the ramp, the tank does not oscillate")

    # Frequency at both ends, from the holds
    high = measure.frequency(time, differential, HOLD - 2e-9, HOLD)
    low = measure.frequency(time, differential, HOLD + RAMP + 0.2e-9, stop)

    # Frequency against vctrl over the ramp
    middles, frequencies = measure.cycle_frequencies(time, differential)
    ramp = (middles >= HOLD) & (middles <= HOLD + RAMP)
    control_at = np.interp(middles[ramp], time, data["control"])
    mean, peak = measure.tuning_gain(control_at, frequencies[ramp])
    near = np.abs(control_at - 0.6) <= 0.025
    if near.sum() < 3:
        raise measure.MeasureError(f"{name}: too few cycles near 0.6 V")
    slope, middle = np.polyfit(control_at[near] - 0.6, frequencies[ramp][near], 1)

    # Take the extremes over the ramp too, smoothed over 25 cycles, in case the curve is not monotonic
    smooth = np.convolve(frequencies[ramp], np.ones(25) / 25, mode="valid")
    figures = {"low": min(low, smooth.min()), "high": max(high, smooth.max()), "middle": middle,
               "kvco_mean": mean, "kvco_peak": peak, "swing": settled}
    ngspice.progress(f"{name}: {figures['low'] / 1e9:.4f} to {figures['high'] / 1e9:.4f} GHz, "
                     f"Kvco mean {mean / 1e9:.3f} peak {peak / 1e9:.3f} GHz/V, swing {settled:.3f} V")
    return figures


def worse_mean(values, low=0.5e9, high=1.6e9):
    # Pick the mean gain nearer to, or further past, either limit of the specification
    return min(values, key=lambda value: min(value - low, high - value))


def main():
    settings = ngspice.environment()
    generator = random.Random(settings["seed"])
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, seed {settings['seed']}")

    # Trim the tail code as calibration would
    swings, tail = trim(settings, generator)
    codes = codes_from_table(swings)
    for code, swing in enumerate(swings):
        print(f"swing_code{code}_v = {swing:.4f}")
    for name, value in codes.items():
        print(f"{name} = {value}")
    highest = max(codes[f"final_code_{key}"] for key in THRESHOLD_SHIFTS)
    print(f"tail_vsd_v = {settings['vdd'] - tail[highest]:.4f}")
    sys.stdout.flush()

    # Ramp vctrl in every band at both final codes
    finals = sorted({codes[f"final_code_{key}"] for key in THRESHOLD_SHIFTS})
    results = {(band, code): tuning_run(settings, generator, band, code) for band in range(BANDS) for code in finals}

    # Keep the worse of the two threshold shifts in every figure
    bands = []
    for band in range(BANDS):
        runs = [results[(band, code)] for code in finals]
        bands.append({
            "low": max(run["low"] for run in runs),
            "high": min(run["high"] for run in runs),
            "kvco_mean": worse_mean([run["kvco_mean"] for run in runs]),
            "kvco_peak": max(run["kvco_peak"] for run in runs),
        })
        print(f"band{band}_low_ghz = {bands[-1]['low'] / 1e9:.4f}")
        print(f"band{band}_high_ghz = {bands[-1]['high'] / 1e9:.4f}")
        print(f"kvco_mean_ghz_per_v = {bands[-1]['kvco_mean'] / 1e9:.4f}")
        print(f"kvco_peak_ghz_per_v = {bands[-1]['kvco_peak'] / 1e9:.4f}")
    steps = [abs(results[(band, code)]["middle"] - results[(band + 1, code)]["middle"])
             for band in range(BANDS - 1) for code in finals]
    print(f"band_step_mhz = {max(steps) / 1e6:.1f}")

    # Choose the band that covers the range with the most margin
    margins = [min(COVER_LOW - band["low"], band["high"] - COVER_HIGH) for band in bands]
    covering = int(np.argmax(margins))
    print(f"covering_band = {covering}")
    print(f"band_low_ghz = {bands[covering]['low'] / 1e9:.4f}")
    print(f"band_high_ghz = {bands[covering]['high'] / 1e9:.4f}")
    ngspice.progress(f"band {covering} covers with {margins[covering] / 1e6:.0f} MHz of margin")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, measure.MeasureError) as error:
        ngspice.progress(f"failed: {error}")
        sys.exit(1)
