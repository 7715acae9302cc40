"""Tuning range and gain of the core with its loads"""

import os
import random
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import core_bench, measure, ngspice  # noqa: E402
from klovco.core_bench import BANDS, THRESHOLD, circuit, transient, window_swing  # noqa: E402

THRESHOLD_SHIFTS = {"lower_threshold": -0.02, "upper_threshold": 0.02}
TRIM_CONTROL = 0.6
SURVEY_CODE = 24
# Run one simulation at a time under signoff run, which counts a command bench as one core;
# TUNING_WORKERS=3 runs the bench alone three times as fast
WORKERS = int(os.environ.get("TUNING_WORKERS", "1"))
RETRIES = 2

CONTROL_LOW, CONTROL_HIGH = 0.2, 1.0
HOLD = 10e-9
RAMP = 40e-9
END_HOLD = 2e-9

# Frequency range that a band must cover, from the specification
COVER_LOW, COVER_HIGH = 11.8e9, 12.4e9

# Large-signal band ends less small-signal ones before any ramp, from band 1 at tt: the swing narrows the range
PRIOR_OFFSETS = {"high": -40e6, "low": 70e6}


def survey(settings):
    """Small-signal resonance of every band at the ends and the middle of the control range."""
    points = [(band, control) for band in range(BANDS) for control in (CONTROL_LOW, TRIM_CONTROL, CONTROL_HIGH)]
    with ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(_resonance, [(settings, band, control) for band, control in points]))
    table = {}
    for (band, control), (frequency, _) in zip(points, results):
        table.setdefault(band, {})[control] = frequency
    for band in range(BANDS):
        ngspice.progress(f"survey: band {band} small-signal " + ", ".join(
            f"{table[band][control] / 1e9:.3f} GHz at {control} V" for control in sorted(table[band])))
    return table


def _resonance(arguments):
    settings, band, control = arguments
    return core_bench.small_signal_admittance(settings, band, control, SURVEY_CODE)


def covering_guess(table, judged):
    """The band whose range, predicted from the small-signal survey, covers with the most margin.

    Where large-signal ramps exist, their offset from the survey at each end corrects the prediction,
    and before them the offsets seen at tt do."""
    offsets = {"high": [], "low": []}
    for band, figures in judged.items():
        offsets["high"].append(figures["high"] - table[band][CONTROL_LOW])
        offsets["low"].append(figures["low"] - table[band][CONTROL_HIGH])
    high_offset = float(np.mean(offsets["high"])) if offsets["high"] else PRIOR_OFFSETS["high"]
    low_offset = float(np.mean(offsets["low"])) if offsets["low"] else PRIOR_OFFSETS["low"]
    margins = {band: min(COVER_LOW - (table[band][CONTROL_HIGH] + low_offset),
                         table[band][CONTROL_LOW] + high_offset - COVER_HIGH) for band in range(BANDS)}
    return max(margins, key=margins.get)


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
    held = (time >= HOLD - 2e-9) & (time <= HOLD)
    tail = float(data["tail"][held].mean())

    # Frequency at both ends, from the holds
    high = measure.frequency(time, differential, HOLD - 2e-9, HOLD)
    low = measure.frequency(time, differential, HOLD + RAMP + 0.2e-9, stop)

    # Frequency against vctrl over the ramp
    middles, frequencies = measure.cycle_frequencies(time, differential)
    ramp = (middles >= HOLD) & (middles <= HOLD + RAMP)
    control_at = np.interp(middles[ramp], time, data["control"])
    mean, peak = measure.tuning_gain(control_at, frequencies[ramp])

    # Take the extremes over the ramp too, smoothed over 25 cycles, in case the curve is not monotonic
    smooth = np.convolve(frequencies[ramp], np.ones(25) / 25, mode="valid")
    figures = {"low": min(low, smooth.min()), "high": max(high, smooth.max()),
               "kvco_mean": mean, "kvco_peak": peak, "swing": settled, "tail": tail}
    ngspice.progress(f"{name}: {figures['low'] / 1e9:.4f} to {figures['high'] / 1e9:.4f} GHz, "
                     f"Kvco mean {mean / 1e9:.3f} peak {peak / 1e9:.3f} GHz/V, swing {settled:.3f} V")
    return figures


def judge_band(arguments):
    """Trim the tail in one band at both threshold shifts, then ramp vctrl at each final code."""
    settings, band, steps = arguments
    generator = random.Random(settings["seed"] * 1000 + band)
    thresholds = [THRESHOLD + shift for shift in THRESHOLD_SHIFTS.values()] + [THRESHOLD]
    finals, trials = core_bench.sar_trim(settings, generator, band, TRIM_CONTROL, thresholds=thresholds,
                                         name="trim", steps=steps)
    codes = {key: finals[THRESHOLD + shift] for key, shift in THRESHOLD_SHIFTS.items()}
    runs = {code: tuning_run(settings, generator, band, code) for code in sorted(set(codes.values()))}

    # Keep the worse of the two threshold shifts in every figure
    return {
        "band": band,
        "trip_code": finals[THRESHOLD] - 2,
        "final_codes": codes,
        "low": max(run["low"] for run in runs.values()),
        "high": min(run["high"] for run in runs.values()),
        "kvco_mean": worse_mean([run["kvco_mean"] for run in runs.values()]),
        "kvco_peak": max(run["kvco_peak"] for run in runs.values()),
        "swing": min(run["swing"] for run in runs.values()),
        "tail_vsd": settings["vdd"] - runs[max(runs)]["tail"],
    }


def worse_mean(values, low=0.5e9, high=1.6e9):
    # Pick the mean gain nearer to, or further past, either limit of the specification
    return min(values, key=lambda value: min(value - low, high - value))


def main():
    settings = ngspice.environment()
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, seed {settings['seed']}")

    # Survey the bands small-signal
    table = survey(settings)
    steps = [abs(table[band][TRIM_CONTROL] - table[band + 1][TRIM_CONTROL]) for band in range(BANDS - 1)]

    # Judge both extreme bands and the likeliest covering band at once
    thresholds = [THRESHOLD + shift for shift in THRESHOLD_SHIFTS.values()] + [THRESHOLD]
    replica = core_bench.replica_steps(settings, thresholds)
    judged = {}
    guess = covering_guess(table, judged)
    with ProcessPoolExecutor(WORKERS) as pool:
        for result in pool.map(judge_band, [(settings, band, replica) for band in sorted({0, BANDS - 1, guess})]):
            judged[result["band"]] = result

    # Try the next guess, corrected by the ramps, until a judged band covers
    def margin(band):
        return min(COVER_LOW - judged[band]["low"], judged[band]["high"] - COVER_HIGH)

    for _ in range(RETRIES):
        if max(margin(band) for band in judged) >= 0:
            break
        guess = covering_guess(table, judged)
        if guess in judged:
            break
        ngspice.progress(f"no judged band covers yet, trying band {guess}")
        judged[guess] = judge_band((settings, guess, replica))

    # Print every judged band
    for band in sorted(judged):
        figures = judged[band]
        print(f"band{band}_low_ghz = {figures['low'] / 1e9:.4f}")
        print(f"band{band}_high_ghz = {figures['high'] / 1e9:.4f}")
        print(f"band{band}_trip_code = {figures['trip_code']}")
        for key, code in figures["final_codes"].items():
            print(f"band{band}_final_code_{key} = {code}")
        print(f"band{band}_swing_v = {figures['swing']:.4f}")
        print(f"kvco_mean_ghz_per_v = {figures['kvco_mean'] / 1e9:.4f}")
        print(f"kvco_peak_ghz_per_v = {figures['kvco_peak'] / 1e9:.4f}")
    print(f"band_step_mhz = {max(steps) / 1e6:.1f}")

    # Report the band that covers the range with the most margin
    covering = max(judged, key=margin)
    print(f"covering_band = {covering}")
    print(f"band_low_ghz = {judged[covering]['low'] / 1e9:.4f}")
    print(f"band_high_ghz = {judged[covering]['high'] / 1e9:.4f}")
    print(f"trip_code = {judged[covering]['trip_code']}")
    print(f"start_code = {core_bench.start_code(settings, covering, TRIM_CONTROL)}")
    print(f"tail_vsd_v = {judged[covering]['tail_vsd']:.4f}")
    ngspice.progress(f"band {covering} covers with {margin(covering) / 1e6:.0f} MHz of margin")


if __name__ == "__main__":
    ngspice.bench_main(main)
