"""Buffer swing at 12.4 GHz, driven by the core"""

import os
import random
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import core_bench, measure, ngspice  # noqa: E402

TARGET = 12.4e9
TANK_SWING = 0.4
ACCURACY = 20e6


def control_for(settings, generator, code):
    """The first band, from the top, that reaches the target at this code, and the control that gives it there."""
    for band in range(core_bench.BANDS):
        control, frequency, _ = core_bench.ramp_run(settings, generator, band, code)
        ngspice.progress(f"band {band}: {frequency.min() / 1e9:.3f} to {frequency.max() / 1e9:.3f} GHz")
        if frequency.max() < TARGET:
            raise measure.MeasureError(f"band {band} tops out at {frequency.max() / 1e9:.3f} GHz, under the target")
        if frequency.min() <= TARGET:
            # Smooth over 25 cycles, then take the first control that falls to the target
            smooth = np.convolve(frequency, np.ones(25) / 25, mode="valid")
            levels = np.convolve(control, np.ones(25) / 25, mode="valid")
            at = int(np.argmax(smooth <= TARGET))
            near = np.abs(levels - levels[at]) <= 0.05
            slope = np.polyfit(levels[near], smooth[near], 1)[0]
            return band, float(levels[at]), float(slope)
    raise measure.MeasureError("no band reaches down to the target")


def main():
    settings = ngspice.environment()
    generator = random.Random(settings["seed"])
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, seed {settings['seed']}")

    # Find the code of the tank swing in the top band
    # Ramp at that code rather than a fixed one, since code 22 at the fast corners pulled band 0 under the target
    finals, _ = core_bench.sar_trim(settings, generator, 0, 0.6, swing_to_clear=TANK_SWING, name="ramp_trim")
    ramp_code = finals[None] - 1
    ngspice.progress(f"band 0: code {ramp_code} gives the tank swing at 0.6 V")

    # Find band and control for the target frequency
    band, control, slope = control_for(settings, generator, ramp_code)
    ngspice.progress(f"band {band} at {control:.3f} V, {slope / 1e9:.2f} GHz/V")

    # Trim the tail to the least code that gives the tank swing
    finals, _ = core_bench.sar_trim(settings, generator, band, control, swing_to_clear=TANK_SWING, name="trim")
    code = finals[None] - 1

    # Measure the buffer at that point
    vectors = {"output": "v(outp) - v(outn)"}
    data, frequency, tank = core_bench.steady_run(settings, generator, band, control, code, stop=20e-9,
                                                         vectors=vectors)

    # Correct the control once for the frequency pulled by the trimmed code's swing
    if abs(frequency - TARGET) > ACCURACY:
        control = min(max(control + (TARGET - frequency) / slope, 0.2), 1.0)
        ngspice.progress(f"at {frequency / 1e9:.3f} GHz, control moved to {control:.3f} V")
        data, frequency, tank = core_bench.steady_run(settings, generator, band, control, code, stop=20e-9,
                                                         vectors=vectors)
    stop = data["time"][-1]
    output = measure.swing(data["time"], data["output"], stop - 2e-9, stop)
    print(f"band = {band}")
    print(f"control_v = {control:.4f}")
    print(f"code = {code}")
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"tank_swing_v = {tank:.4f}")
    print(f"swing_mv = {output * 1e3:.2f}")


if __name__ == "__main__":
    ngspice.bench_main(main)
