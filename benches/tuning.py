"""Tuning range and gain of the core with its loads"""

import os
import random
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands, core_bench, measure, ngspice  # noqa: E402
from klovco.core_bench import BANDS, CODES, THRESHOLD, circuit, transient, window_swing  # noqa: E402

THRESHOLD_SHIFTS = {"lower_threshold": -0.02, "upper_threshold": 0.02}
TRIM_CONTROL = 0.6
SURVEY_CODE = 24
# Run one simulation at a time under signoff run, which counts a command bench as one core;
# TUNING_WORKERS=2 runs the bench alone twice as fast
WORKERS = int(os.environ.get("TUNING_WORKERS", "1"))

CONTROL_LOW, CONTROL_HIGH = 0.2, 1.0

# Frequency range that a band must cover, from the specification
COVER_LOW, COVER_HIGH = 11.8e9, 12.4e9

# Large-signal band ends less the small-signal ones at code 24, in the covering bands at tt and ss_hot on
# the extraction with three varactor lengths (115 to 139 MHz and 45 to 61 MHz): the swing narrows the range
PRIOR_OFFSETS = {"high": -127e6, "low": 53e6}

# Time step, tolerance and ramp timing. The reference setting is the bench before it was made cheaper;
# TUNING_REFERENCE=1 judges the calibration band alone with it, to check the cheap setting against.
CHEAP = {"step": 4e-12, "reltol": 1e-3, "start": 2e-9, "settle": 4e-9, "ramp": 16e-9, "end": 2e-9}
REFERENCE = {"step": 2e-12, "reltol": None, "start": 0.0, "settle": 10e-9, "ramp": 40e-9, "end": 2e-9}
START_CODE = CODES - 1
WINDOW = 2e-9
DWELL = 20e-9

# Band search counts at code 31 and vctrl 0.6 V; one short run a band from rest holds them.
# Hold 10 ns: in band 4 at tt the tank swings fully 4 ns from rest, but its frequency still climbs
# as the tail settles, and the last 2 ns read 0.5 MHz below a 30 ns hold's (5 MHz at 6 ns).
# TUNING_COUNT_HOLD_NS overrides it to compare.
COUNT_CODE = CODES - 1
# Start-up run at the trip code, twice a trial's dwell
STARTUP_HOLD = 40e-9
COUNT_HOLD = float(os.environ.get("TUNING_COUNT_HOLD_NS", "10")) * 1e-9

# Trip code less start code in the calibration band at tt on the extraction, to seed its trim
TRIP_ABOVE_START = 5


def timing():
    return REFERENCE if os.environ.get("TUNING_REFERENCE") == "1" else CHEAP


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


def covering_guess(table):
    """The band whose range, predicted from the small-signal survey and the offsets seen at tt, covers with
    the most margin."""
    margins = {band: min(COVER_LOW - (table[band][CONTROL_HIGH] + PRIOR_OFFSETS["low"]),
                         table[band][CONTROL_LOW] + PRIOR_OFFSETS["high"] - COVER_HIGH) for band in range(BANDS)}
    return max(margins, key=margins.get)


def frequency_at(control, frequencies, at, span=0.05):
    """Frequency at one control voltage, from a straight line through the ramp's cycles within span of it."""
    near = np.abs(control - at) <= span / 2
    if near.sum() < 3:
        raise measure.MeasureError(f"too few cycles near {at:g} V")
    return float(np.polyfit(control[near] - at, frequencies[near], 1)[1])


def count_run(settings, generator, band, setting):
    """Frequency at the count code and 0.6 V, over the last 2 ns of a hold from rest.

    Prints how far the frequency and the swing still move between the window's halves."""
    name = f"count_band{band}_code{COUNT_CODE}"
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, core_bench.constant_code(COUNT_CODE), band,
                   [(0.0, TRIM_CONTROL), (COUNT_HOLD, TRIM_CONTROL)], kicks)
    data = transient(name, body, COUNT_HOLD, step=setting["step"], reltol=setting["reltol"])
    time, differential = data["time"], data["differential"]
    start = COUNT_HOLD - WINDOW
    counted = measure.corrected_frequency(time, differential, start, COUNT_HOLD)
    halves = [(start, start + WINDOW / 2), (start + WINDOW / 2, COUNT_HOLD)]
    drift = [measure.corrected_frequency(time, differential, *half) for half in halves]
    swings = [window_swing(time, differential, *half) for half in halves]
    ngspice.progress(f"{name}: {counted / 1e9:.4f} GHz at {TRIM_CONTROL} V, swing {np.mean(swings):.3f} V "
                     f"({(drift[1] - drift[0]) / 1e6:+.1f} MHz and {(swings[1] - swings[0]) * 1e3:+.1f} mV "
                     f"over the last {WINDOW * 1e9:.0f} ns)")
    return counted


def startup_time(settings, generator, band, code, setting):
    """Time from rest at one code until the swing stays within 5 % of its final value, and that value.

    The run lasts twice a trial, so the final swing is the settled one rather than what the comparator
    sees 20 ns after a code change."""
    name = f"startup_band{band}_code{code}"
    stop = STARTUP_HOLD
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, core_bench.constant_code(code), band, [(0.0, TRIM_CONTROL), (stop, TRIM_CONTROL)], kicks)
    data = transient(name, body, stop, step=setting["step"], reltol=setting["reltol"])
    time, differential = data["time"], data["differential"]
    final = measure.swing(time, differential, stop - WINDOW, stop)
    middles, amplitudes = measure.cycle_amplitudes(time, differential)
    settled = measure.settle_time(middles, amplitudes, 0.95 * final, 1.05 * final)
    ngspice.progress(f"{name}: within 5 % of its final {final:.3f} V after {settled * 1e9:.1f} ns")
    return settled, final


def tuning_run(arguments):
    """Hold vctrl low, ramp it to the top and return the band's figures at one code.

    The tail starts at code 31 so that the tank swings at once, then steps down to the code, which
    turns the top bit off alone. One run a code: a step that turns the top bit on, as from code 15
    to 16, stops the tank for about 8 ns."""
    settings, seed, band, code = arguments
    generator = random.Random(seed)
    setting = timing()
    start, settle, ramp, end = setting["start"], setting["settle"], setting["ramp"], setting["end"]
    name = f"ramp_band{band}_code{code}"
    settled, stop = start + settle, start + settle + ramp + end
    schedules = [[(0.0, (START_CODE >> bit) & 1), (start, (code >> bit) & 1)] if start else [(0.0, (code >> bit) & 1)]
                 for bit in range(5)]
    control = [(0.0, CONTROL_LOW), (settled, CONTROL_LOW), (settled + ramp, CONTROL_HIGH), (stop, CONTROL_HIGH)]
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    data = transient(name, circuit(settings, schedules, band, control, kicks), stop,
                     step=setting["step"], reltol=setting["reltol"])
    time, differential = data["time"], data["differential"]

    # Check that the tank runs and has settled before the ramp
    swing = window_swing(time, differential, settled - WINDOW, settled)
    if swing < 0.1:
        raise measure.MeasureError(f"{name}: swing {swing:.3f} V before the ramp, the tank does not oscillate")
    earlier = window_swing(time, differential, settled - WINDOW, settled - WINDOW / 2)
    later = window_swing(time, differential, settled - WINDOW / 2, settled)
    held = (time >= settled - WINDOW) & (time <= settled)
    tail = float(data["tail"][held].mean())

    # Frequency at both ends, from the holds
    high = measure.corrected_frequency(time, differential, settled - WINDOW, settled)
    low = measure.corrected_frequency(time, differential, settled + ramp + 0.2e-9, stop)

    # Frequency against vctrl over the ramp
    middles, frequencies = measure.corrected_cycle_frequencies(time, differential)
    inside = (middles >= settled) & (middles <= settled + ramp)
    control_at = np.interp(middles[inside], time, data["control"])
    mean, peak = measure.tuning_gain(control_at, frequencies[inside])

    # Take the extremes over the ramp too, smoothed over 25 cycles, in case the curve is not monotonic
    smooth = np.convolve(frequencies[inside], np.ones(25) / 25, mode="valid")
    figures = {"low": min(low, smooth.min()), "high": max(high, smooth.max()),
               "kvco_mean": mean, "kvco_peak": peak, "swing": swing, "tail": tail,
               "middle": frequency_at(control_at, frequencies[inside], TRIM_CONTROL)}
    ngspice.progress(f"{name}: {figures['low'] / 1e9:.4f} to {figures['high'] / 1e9:.4f} GHz, "
                     f"{figures['middle'] / 1e9:.4f} GHz at {TRIM_CONTROL} V, "
                     f"Kvco mean {mean / 1e9:.3f} peak {peak / 1e9:.3f} GHz/V, swing {swing:.3f} V "
                     f"({(later - earlier) * 1e3:+.1f} mV over the hold's last {WINDOW * 1e9:.0f} ns)")
    return code, figures


def trim(settings, generator, band, steps, seeds, setting):
    """Find the least code that clears the detector at each threshold, by 20 ns trials from rest near seeds.

    A trial is the calibration's: the comparator samples 20 ns after a code change. Since a higher code
    never clears less, stepping from a good seed to the edge gives the same code as the logic's binary
    search in fewer trials. Returns the least clearing code per threshold."""
    trials = {}

    # Run one trial code, once
    def margin(code):
        if code not in trials:
            kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
            body = circuit(settings, core_bench.constant_code(code), band, [(0.0, TRIM_CONTROL), (DWELL, TRIM_CONTROL)],
                           kicks)
            data = transient(f"trim_band{band}_code{code}", body, DWELL, {"detector": "v(det) - v(ref)"},
                             step=setting["step"], reltol=setting["reltol"])
            late = data["time"] >= DWELL - WINDOW
            trials[code] = float(data["detector"][late].mean())
            swing = window_swing(data["time"], data["differential"], DWELL - WINDOW, DWELL)
            ngspice.progress(f"trim: band {band} code {code:2d} swing {swing:.3f} V, "
                             f"detector over replica {trials[code] * 1e3:+.1f} mV")
        return trials[code]

    least = {}
    for level in sorted(steps):
        code = core_bench.least_code(seeds[level], lambda code: margin(code) > steps[level])
        if code is None:
            raise measure.MeasureError(f"trim: band {band} does not clear at code {CODES - 1}, "
                                       "where calibration fails")
        if code == 1:
            raise measure.MeasureError(f"trim: band {band} clears at code 1, where calibration fails")
        least[level] = code
    return least


def judge_band(arguments):
    """Trim the tail in one band at both threshold shifts, then ramp vctrl at each final code."""
    settings, band, steps, seeds = arguments
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    setting = timing()
    generator = random.Random(settings["seed"] * 1000 + band)
    least = trim(settings, generator, band, steps, seeds, setting)

    # Take the logic's final code, one above the least clearing code
    codes = {key: min(least[THRESHOLD + shift] + 1, CODES - 1) for key, shift in THRESHOLD_SHIFTS.items()}
    ramped = sorted(set(codes.values()))
    runs = dict(tuning_run((settings, generator.randrange(1 << 30), band, code))
                for code in (ramped[:1] if setting is REFERENCE else ramped))
    counted = count_run(settings, generator, band, setting)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Keep the worse of the two threshold shifts in every figure
    return {
        "band": band,
        "least": least,
        "trip_code": least[THRESHOLD] - 1,
        "final_codes": codes,
        "low": max(run["low"] for run in runs.values()),
        "high": min(run["high"] for run in runs.values()),
        "kvco_mean": worse_mean([run["kvco_mean"] for run in runs.values()]),
        "kvco_peak": max(run["kvco_peak"] for run in runs.values()),
        "swing": min(run["swing"] for run in runs.values()),
        "tail_vsd": settings["vdd"] - runs[max(runs)]["tail"],
        "count": counted,
        "middle": {key: runs[code]["middle"] for key, code in codes.items() if code in runs},
        "position": {key: (runs[code]["middle"] - runs[code]["low"]) / (runs[code]["high"] - runs[code]["low"])
                     for key, code in codes.items() if code in runs},
        "cpu": spent.ru_utime + spent.ru_stime - used.ru_utime - used.ru_stime,
    }


def worse_mean(values, low=0.5e9, high=1.6e9):
    # Pick the mean gain nearer to, or further past, either limit of the specification
    return min(values, key=lambda value: min(value - low, high - value))


def report(result):
    ngspice.progress(f"band {result['band']}: final codes " + ", ".join(
        f"{code} at the {key.replace('_', ' ')}" for key, code in result["final_codes"].items())
        + f", trip code {result['trip_code']}, {result['cpu'] / 60:.1f} CPU minutes")


def margins(figures):
    """Margins of a band's range past the specification's two ends."""
    return COVER_LOW - figures["low"], figures["high"] - COVER_HIGH


def main():
    settings = ngspice.environment()
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, seed {settings['seed']}")
    calibration = bands.calibration_band(settings["corner"])

    # Survey the bands small-signal
    table = survey(settings)
    steps = [abs(table[band][TRIM_CONTROL] - table[band + 1][TRIM_CONTROL]) for band in range(BANDS - 1)]

    # Judge the calibration band first, its trim seeded from its start code
    thresholds = [THRESHOLD + shift for shift in THRESHOLD_SHIFTS.values()] + [THRESHOLD]
    replica = core_bench.replica_steps(settings, thresholds)
    guess = covering_guess(table)
    others = set() if timing() is REFERENCE else {0, BANDS - 1, guess} - {calibration}
    started = {band: core_bench.start_code(settings, band, TRIM_CONTROL) for band in sorted(others | {calibration})}
    seeds = {level: started[calibration] + TRIP_ABOVE_START + 1 for level in thresholds}
    ngspice.progress(f"survey's guess band {guess}, judging bands " + ", ".join(
        f"{band} (starts at code {code})" for band, code in started.items()))
    judged = {calibration: judge_band((settings, calibration, replica, seeds))}
    report(judged[calibration])

    # Judge both extreme bands and the survey's guess, seeded by the calibration band's codes above its start code
    above = {level: code - started[calibration] for level, code in judged[calibration]["least"].items()}
    with ProcessPoolExecutor(WORKERS) as pool:
        for result in pool.map(judge_band, [(settings, band, replica, {level: started[band] + step
                                                                       for level, step in above.items()})
                                            for band in sorted(others)]):
            judged[result["band"]] = result
            report(result)

    # Print every judged band
    for band in sorted(judged):
        figures = judged[band]
        print(f"band{band}_low_ghz = {figures['low'] / 1e9:.4f}")
        print(f"band{band}_high_ghz = {figures['high'] / 1e9:.4f}")
        print(f"band{band}_trip_code = {figures['trip_code']}")
        for key, code in figures["final_codes"].items():
            print(f"band{band}_final_code_{key} = {code}")
        print(f"band{band}_swing_v = {figures['swing']:.4f}")
        # Give band search the frequency at 0.6 V at the count code and the final codes, and where 0.6 V
        # sits in the final code's range, as a fraction of the range above its low end
        print(f"band{band}_count_code = {COUNT_CODE}")
        print(f"band{band}_count_ghz = {figures['count'] / 1e9:.4f}")
        for key in figures["middle"]:
            print(f"band{band}_final_ghz_{key} = {figures['middle'][key] / 1e9:.4f}")
            print(f"band{band}_final_fraction_{key} = {figures['position'][key]:.3f}")
        print(f"kvco_mean_ghz_per_v = {figures['kvco_mean'] / 1e9:.4f}")
        print(f"kvco_peak_ghz_per_v = {figures['kvco_peak'] / 1e9:.4f}")
    print(f"band_step_mhz = {max(steps) / 1e6:.1f}")

    # Report the band that covers the range with the most margin, covering or not
    covering = max(judged, key=lambda band: min(margins(judged[band])))
    low_margin, high_margin = margins(judged[covering])
    print(f"covering_band = {covering}")
    print(f"band_low_ghz = {judged[covering]['low'] / 1e9:.4f}")
    print(f"band_high_ghz = {judged[covering]['high'] / 1e9:.4f}")
    print(f"covering_low_margin_mhz = {low_margin / 1e6:.1f}")
    print(f"covering_high_margin_mhz = {high_margin / 1e6:.1f}")
    print(f"trip_code = {judged[covering]['trip_code']}")
    if covering not in started:
        started[covering] = core_bench.start_code(settings, covering, TRIM_CONTROL)
    print(f"start_code = {started[covering]}")
    print(f"tail_vsd_v = {judged[covering]['tail_vsd']:.4f}")

    # Time the start-up at the calibration band's trip code, against the trial's 20 ns before the strobe
    trip = judged[calibration]["trip_code"]
    startup, final = startup_time(settings, random.Random(settings["seed"] * 1000 + 99), calibration, trip, timing())
    print(f"trip_startup_ns = {startup * 1e9:.1f}")
    print(f"trip_final_swing_v = {final:.4f}")

    # Report the calibration band's own margin, which is negative where the table names a band that does not cover
    print(f"calibration_band = {calibration}")
    print(f"calibration_band_margin_mhz = {min(margins(judged[calibration])) / 1e6:.1f}")

    # Sum the CPU of every ngspice run, the pool's included once it has closed
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    ngspice.progress(f"band {covering} covers with {min(low_margin, high_margin) / 1e6:.0f} MHz of margin")


if __name__ == "__main__":
    ngspice.bench_main(main)
