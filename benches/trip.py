"""Trip code of the covering band"""

import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands, core_bench, measure, ngspice  # noqa: E402
from klovco.core_bench import THRESHOLD  # noqa: E402

CONTROL = 0.6
# Maximum step and tolerance of the trials
# At 2 ps and reltol 1e-4 a sample outran the bench's 15 minutes under load. The detector's margin
# in each trial agrees within 0.5 mV between the two. TRIP_STEP_PS and TRIP_RELTOL override them to
# compare settings.
STEP = float(os.environ.get("TRIP_STEP_PS", "4")) * 1e-12
RELTOL = float(os.environ.get("TRIP_RELTOL", "1e-3"))


def main():
    settings = ngspice.environment()
    band = bands.calibration_band(settings["corner"])
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, band {band}, seed {settings['seed']}, "
                     f"{STEP * 1e12:g} ps, reltol {RELTOL:g}")

    # Search as the logic does, at the nominal threshold, in the corner's calibration band
    generator = random.Random(settings["seed"] * 1000 + band)
    finals, trials = core_bench.sar_trim(settings, generator, band, CONTROL, name="trip", step=STEP, reltol=RELTOL)

    # Take the least clearing code, one above the largest failing trial
    # A trial clears where det ends above ref, since the replica's step to the nominal threshold is zero.
    failing = [code for code, result in trials.items() if result["margin"] <= 0]
    trip = max(failing, default=0) + 1
    if min(trip + 1, core_bench.CODES - 1) != finals[THRESHOLD] or trip not in trials:
        raise measure.MeasureError(f"trip code {trip} does not match the search's final code {finals[THRESHOLD]}")

    print(f"band = {band}")
    print(f"trip_code = {trip}")
    print(f"final_code = {finals[THRESHOLD]}")
    print(f"trip_swing_v = {trials[trip]['swing']:.4f}")
    print(f"trip_margin_mv = {trials[trip]['margin'] * 1e3:.2f}")
    if trip - 1 in trials:
        print(f"step_below_trip_mv = {(trials[trip]['swing'] - trials[trip - 1]['swing']) * 1e3:.1f}")
    ngspice.progress(f"band {band}: trip code {trip}, swing {trials[trip]['swing']:.3f} V there")


if __name__ == "__main__":
    ngspice.bench_main(main)
