"""Buffer swing at 12.4 GHz, driven by the core"""

import os
import random
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import core_bench, measure, ngspice  # noqa: E402
from klovco.core_bench import BANDS, CODES, circuit, transient  # noqa: E402

TARGET = 12.4e9
TANK_SWING = 0.4
ACCURACY = 20e6
SURVEY_CODE = 24
CONTROLS = np.round(np.arange(0.2, 1.0001, 0.1), 3)
CONTROL_LOW, CONTROL_HIGH = 0.2, 1.0

# Large-signal frequency less small-signal at the control's ends, from the tuning bench at tt
OFFSETS = {CONTROL_LOW: -49e6, CONTROL_HIGH: 68e6}

# Locate and measure with the cheap step and tolerance; BUFFER_REFERENCE=1 measures once more at the
# configured ones, to check the cheap setting against
CHEAP = {"step": 4e-12, "reltol": 1e-3}
REFERENCE = {"step": 2e-12, "reltol": None}
LOCATE_RUNS = 4

# Trim from rest, as the calibration's comparator sees it 20 ns after a code change
DWELL = 20e-9
SEED_ABOVE_START = 2

# Start at code 31 so that the tank swings at once, then settle at the code; near the start code the
# swing still grows by 1 mV a ns after 12 ns
START_CODE = CODES - 1
START = 2e-9
STOP = 20e-9
WINDOW = 2e-9


def predicted_low(settings, band):
    """The band's predicted large-signal frequency at the top of the control range."""
    return core_bench.small_signal_admittance(settings, band, CONTROL_HIGH, SURVEY_CODE)[0] + OFFSETS[CONTROL_HIGH]


def first_band(settings, band):
    """The first band from the given one down whose predicted range reaches down to the target."""
    while predicted_low(settings, band) > TARGET:
        band += 1
        if band == BANDS:
            raise measure.MeasureError("no band reaches down to the target")
    return band


def control_for(settings, band):
    """The control at which the predicted frequency falls to the target in the band, and the slope there."""
    resonances = np.array([core_bench.small_signal_admittance(settings, band, control, SURVEY_CODE)[0]
                           for control in CONTROLS])
    frequencies = resonances + np.interp(CONTROLS, list(OFFSETS), list(OFFSETS.values()))

    # Take the first fall to the target from the bottom of the control range, and the slope of that step
    below = np.nonzero(frequencies <= TARGET)[0]
    if not len(below):
        raise measure.MeasureError(f"band {band} is predicted to stay above the target")
    index = max(below[0], 1)
    share = (frequencies[index - 1] - TARGET) / (frequencies[index - 1] - frequencies[index])
    control = float(min(max(CONTROLS[index - 1] + share * (CONTROLS[index] - CONTROLS[index - 1]), CONTROL_LOW),
                        CONTROL_HIGH))
    slope = float((resonances[index] - resonances[index - 1]) / (CONTROLS[index] - CONTROLS[index - 1]))
    if slope >= 0:
        raise measure.MeasureError(f"band {band}: the small-signal frequency does not fall with the control")
    ngspice.progress(f"band {band} predicted {frequencies[-1] / 1e9:.3f} to {frequencies[0] / 1e9:.3f} GHz, "
                     f"target at {control:.3f} V, {slope / 1e9:.2f} GHz/V")
    return control, slope


def trim(settings, generator, band, control):
    """The least code whose tank swings to TANK_SWING 20 ns from rest, stepping from a seed near the start code.

    Since a higher code never swings less, this is the code that a binary search finds."""
    swings = {}

    # Run one trial code, once
    def swing(code):
        if code not in swings:
            kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
            body = circuit(settings, core_bench.constant_code(code), band, [(0.0, control), (DWELL, control)], kicks)
            data = transient(f"trim_band{band}_code{code}", body, DWELL, **CHEAP)
            swings[code] = core_bench.window_swing(data["time"], data["differential"], DWELL - WINDOW, DWELL)
            ngspice.progress(f"trim: band {band} code {code:2d} swing {swings[code]:.3f} V")
        return swings[code]

    seed = core_bench.start_code(settings, band, control) + SEED_ABOVE_START
    code = core_bench.least_code(seed, lambda code: swing(code) >= TANK_SWING)
    if code is None:
        raise measure.MeasureError(f"trim: band {band} does not reach {TANK_SWING} V at code {CODES - 1}")
    if code == 1:
        raise measure.MeasureError(f"trim: band {band} reaches {TANK_SWING} V at code 1")
    return code


def steady(settings, generator, band, control, code, setting):
    """The tank's frequency and swing and the buffer's swing over the last 2 ns at one code and control."""
    name = f"steady_band{band}_v{control:.4f}_code{code}_step{setting['step'] * 1e12:g}p"
    schedules = [[(0.0, (START_CODE >> bit) & 1), (START, (code >> bit) & 1)] for bit in range(5)]
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, schedules, band, [(0.0, control), (STOP, control)], kicks)
    data = transient(name, body, STOP, {"output": "v(outp) - v(outn)"}, step=setting["step"],
                     reltol=setting["reltol"])
    time, differential = data["time"], data["differential"]
    frequency = measure.corrected_frequency(time, differential, STOP - WINDOW, STOP)
    tank = measure.swing(time, differential, STOP - WINDOW, STOP)
    earlier = measure.swing(time, differential, STOP - 2 * WINDOW, STOP - WINDOW)
    output = measure.swing(time, data["output"], STOP - WINDOW, STOP)
    ngspice.progress(f"band {band} code {code} at {control:.4f} V: {frequency / 1e9:.4f} GHz, tank {tank:.4f} V "
                     f"({(tank - earlier) * 1e3:+.1f} mV over the {WINDOW * 1e9:.0f} ns before), "
                     f"buffer {output * 1e3:.2f} mV")
    return frequency, tank, output


def main():
    settings = ngspice.environment()
    generator = random.Random(settings["seed"])
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, seed {settings['seed']}")

    # Find the first band, from the top, whose predicted range reaches down to the target
    band = first_band(settings, 0)
    control, slope = control_for(settings, band)

    # Trim, then move the control until the tank runs at the target; take the next band if it cannot
    while True:
        code = trim(settings, generator, band, control)
        last = None
        for run in range(LOCATE_RUNS):
            frequency, tank, output = steady(settings, generator, band, control, code, CHEAP)
            if (abs(frequency - TARGET) <= ACCURACY / 2 or (control == CONTROL_HIGH and frequency > TARGET)
                    or run == LOCATE_RUNS - 1):
                break
            # Take the slope from the last two runs once there are two, since the swing flattens the tuning
            if last and last[0] != control and (frequency - last[1]) * (control - last[0]) < 0:
                slope = (frequency - last[1]) / (control - last[0])
            last = (control, frequency)
            control = min(max(control + (TARGET - frequency) / slope, CONTROL_LOW), CONTROL_HIGH)
        if frequency <= TARGET + ACCURACY:
            break
        ngspice.progress(f"band {band} stays at {frequency / 1e9:.4f} GHz at {control} V, trying the next band")
        band = first_band(settings, band + 1)
        control, slope = control_for(settings, band)

    # Measure again at the configured step and tolerance where asked, to check the cheap setting against
    if os.environ.get("BUFFER_REFERENCE") == "1":
        frequency, tank, output = steady(settings, generator, band, control, code, REFERENCE)
    if abs(frequency - TARGET) > ACCURACY:
        raise measure.MeasureError(f"the tank runs at {frequency / 1e9:.4f} GHz, not within "
                                   f"{ACCURACY / 1e6:.0f} MHz of the target")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"control_v = {control:.4f}")
    print(f"code = {code}")
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"tank_swing_v = {tank:.4f}")
    print(f"swing_mv = {output * 1e3:.2f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    ngspice.bench_main(main)
