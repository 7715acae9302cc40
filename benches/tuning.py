"""Tuning range and gain of the core with its loads"""

import os
import random
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import core_bench, measure, ngspice  # noqa: E402
from klovco.core_bench import BANDS, CODES, THRESHOLD, circuit, transient, window_swing  # noqa: E402

TRIM_BAND = 4
TRIM_CONTROL = 0.6
THRESHOLD_SHIFTS = {"lower_threshold": -0.02, "upper_threshold": 0.02}
START_SWING = 0.05

CONTROL_LOW, CONTROL_HIGH = 0.2, 1.0
HOLD = 10e-9
RAMP = 40e-9
END_HOLD = 2e-9

# Frequency range that a band must cover, from the specification
COVER_LOW, COVER_HIGH = 11.8e9, 12.4e9


def dwell(code):
    # Give codes near start-up time to grow from one kick
    return 12e-9 if 2 <= code <= 20 else 8e-9


def trim(settings, generator):
    """Step the tail code 0 to 31 at the trim band; return each code's swing and detector margin."""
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
    data = transient("trim", body, stop, {"detector": "v(det) - v(ref)"})

    swings, margins, tail = [], [], []
    for code, start in enumerate(starts):
        end = start + dwell(code)
        late = (data["time"] >= end - 2e-9) & (data["time"] <= end)
        swings.append(window_swing(data["time"], data["differential"], end - 2e-9, end - 50e-12))
        margins.append(float(data["detector"][late].mean()))
        tail.append(float(data["tail"][late].mean()))
        ngspice.progress(f"trim: code {code:2d} swing {swings[-1]:.3f} V, detector over replica "
                         f"{margins[-1] * 1e3:+.1f} mV, tail node {tail[-1]:.3f} V")
    return swings, margins, tail


def codes_from_table(swings, margins):
    """Start code, and the trip code at the nominal threshold."""
    oscillating = [code for code in range(CODES) if all(swing >= START_SWING for swing in swings[code:])]
    if not oscillating:
        raise measure.MeasureError("the tank does not oscillate at code 31")
    cleared = [code for code in range(CODES) if margins[code] > 0]
    if not cleared:
        raise measure.MeasureError("no code lifts the detector above its replica")
    return {"start_code": oscillating[0], "trip_code": cleared[0]}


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

    # Tabulate swing against code
    swings, margins, tail = trim(settings, generator)
    codes = codes_from_table(swings, margins)
    for code, swing in enumerate(swings):
        print(f"swing_code{code}_v = {swing:.4f}")

    # Trim the tail as calibration would, with the threshold moved both ways
    for key, shift in THRESHOLD_SHIFTS.items():
        codes[f"final_code_{key}"], _ = core_bench.sar_trim(settings, generator, TRIM_BAND, TRIM_CONTROL,
                                                             threshold=THRESHOLD + shift)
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
    ngspice.bench_main(main)
