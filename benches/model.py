"""Model fit and its agreement with the transistors"""

import os
import random
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands, core_bench, measure, model, ngspice  # noqa: E402
from klovco.core_bench import circuit, transient  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = os.path.join(ROOT, "model", "parameters")

# Fit on bands 0, 1, 3 and 7 at the calibration code, which give each band bit its own step and
# only ever turn a bit on between ramps; check on bands 2 and 6 at the code below
FIT_BANDS = (0, 1, 3, 7)
CHECK_BANDS = (2, 6)
FIT_CONTROLS = np.round(np.arange(0.2, 1.0001, 0.1), 3)
CHECK_CONTROLS = np.round(np.arange(0.25, 0.9501, 0.1), 3)
CONTROL_WINDOW = 0.04

# Swing against code in the calibration's band at vctrl 0.6, at codes above the start code
SWING_OFFSETS = (2, 3, 4, 5, 7)
CONTROL = 0.6

# Start each run at code 31, so that a code near the start code settles from above
START_CODE = 31
START_TIME = 3e-9
HOLD = 5e-9
RAMP = 5e-9
# Hold the control at a ramp's end, then switch band and let the tank settle before the next ramp
BAND_HOLD = 0.5e-9
BAND_SETTLE = 1.0e-9
BAND_SKIP = 0.7e-9
END_HOLD = 1e-9
# Let the detector's hold node come down from the code-31 start, with a time constant near 2.3 ns
DWELL = 10e-9
# Run code 31 alone at the tight time step: at ss_cold its full swing stopped the fast step's run
# with "timestep too small"
TOP_DWELL = 4e-9
DYING = 0.05

# Time step: "fast" runs a 4 ps maximum step at reltol 1e-3, "tight" the configuration's 2 ps at its
# own reltol. Corrected for trapezoidal integration, the check ramps and the code-14 swing run at tt
# gave the same frequency at both within 1.6 MHz, and the same swing within 0.4 %
SETTINGS = {"fast": {"step": 4e-12, "reltol": 1e-3}, "tight": {"step": 2e-12, "reltol": None}}
ACCURACY = os.environ.get("MODEL_ACCURACY", "fast")

# Pin the calibration code, to compare two time steps at the same codes
PINNED_CODE = os.environ.get("MODEL_CALIBRATION_CODE")

# Simulations at once; signoff counts a command bench as one core
WORKERS = int(os.environ.get("MODEL_WORKERS", "1"))


def cpu_seconds():
    """CPU time of this process's finished children, ngspice runs among them."""
    times = os.times()
    return times.children_user + times.children_system


def timed(function, arguments):
    """Run function on arguments; return its result and the CPU time of the simulations it ran."""
    before = cpu_seconds()
    result = function(arguments)
    return result, cpu_seconds() - before


def schedules(steps):
    """Tail bit schedules from (time, code) steps."""
    return [[(time, (code >> bit) & 1) for time, code in steps] for bit in range(5)]


def cycle_means(time, values, edges):
    """Mean of values over each cycle between edges; vctrl carries the tank's second harmonic."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / np.diff(edges)


def sweep(arguments):
    """Frequency and swing at listed control voltages from one run of ramps of vctrl over 0.2 to 1.0 V.

    Ramps alternate up and down at one code, one band each; between two the control holds while
    the band switches. Each switch only turns band bits on, and the code changes only from the
    start at code 31, which turns tail bits off: turning tail bits on kicks the tail's mirror gate
    and can stop the oscillation for several nanoseconds."""
    settings, seed, name, code, segments = arguments
    generator = random.Random(seed)
    accuracy = SETTINGS[ACCURACY]
    turned_off = [earlier & ~later for (earlier, _), (later, _) in zip(segments[:-1], segments[1:])]
    if any(turned_off):
        raise measure.MeasureError(f"{name}: a band switch turns a band bit off")
    control = [(0.0, 0.2)]
    band_steps, windows = [], []
    begin = START_TIME + HOLD
    level = 0.2
    for index, (band, _) in enumerate(segments):
        if index:
            switch = begin + BAND_HOLD
            band_steps.append((switch, band))
            first = switch + BAND_SKIP
            begin = switch + BAND_SETTLE
        else:
            band_steps.append((0.0, band))
            first = begin - 1e-9
        target = 1.0 if level == 0.2 else 0.2
        control += [(begin, level), (begin + RAMP, target)]
        windows.append((first, begin + RAMP + (BAND_HOLD if index < len(segments) - 1 else END_HOLD)))
        begin += RAMP
        level = target
    stop = windows[-1][1]
    control.append((stop, level))
    band_schedules = [[(time, (band >> bit) & 1) for time, band in band_steps] for bit in range(3)]
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, schedules([(0.0, START_CODE), (START_TIME, code)]), segments[0][0], control, kicks,
                   band_schedules=band_schedules)
    data = transient(name, body, stop, step=accuracy["step"], reltol=accuracy["reltol"])
    time, differential = data["time"], data["differential"]
    middles, frequencies = measure.corrected_cycle_frequencies(time, differential)
    amplitude_times, amplitudes = measure.cycle_amplitudes(time, differential)
    cycle_controls = cycle_means(time, data["control"], measure.rising_crossings(time, differential))
    cycle_swings = np.interp(middles, amplitude_times, amplitudes)

    # Take each listed control's frequency from a straight line through its cycles in its ramp
    points = []
    for (band, controls), (first, last) in zip(segments, windows):
        inside = (middles >= first) & (middles <= last)
        for level in controls:
            near = inside & (np.abs(cycle_controls - level) <= CONTROL_WINDOW)
            if near.sum() < 4:
                raise measure.MeasureError(f"{name}: band {band} code {code}: {near.sum()} cycles near {level} V")
            slope, offset = np.polyfit(cycle_controls[near] - level, frequencies[near], 1)
            points.append((float(level), band, code, float(cycle_swings[near].mean()), float(offset)))
        ramp_points = points[-len(controls):]
        ngspice.progress(f"{name}: band {band} code {code}: {ramp_points[0][4] / 1e9:.4f} to "
                         f"{ramp_points[-1][4] / 1e9:.4f} GHz, swing {ramp_points[0][3]:.3f} to {ramp_points[-1][3]:.3f} V")
    return points


def steady(arguments):
    """Frequency, swing and detector margin at one code after it settles from code 31."""
    settings, seed, band, code = arguments
    generator = random.Random(seed)
    accuracy = SETTINGS["tight" if code == START_CODE else ACCURACY]
    stop = START_TIME + (TOP_DWELL if code == START_CODE else DWELL)
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, schedules([(0.0, START_CODE), (START_TIME, code)]), band,
                   [(0.0, CONTROL), (stop, CONTROL)], kicks)
    data = transient(f"steady_band{band}_code{code}", body, stop, {"detector": "v(det) - v(ref)"},
                     step=accuracy["step"], reltol=accuracy["reltol"])
    time, differential = data["time"], data["differential"]
    swing = core_bench.window_swing(time, differential, stop - 2e-9, stop)
    earlier = core_bench.window_swing(time, differential, stop - 4e-9, stop - 2e-9)
    margin = float(data["detector"][time >= stop - 1e-9].mean())
    frequency = measure.corrected_frequency(time, differential, stop - 2e-9, stop) if swing >= DYING else None
    ngspice.progress(f"steady band {band} code {code}: " + (f"{frequency / 1e9:.4f} GHz, " if frequency else "")
                     + f"swing {swing:.4f} V ({(swing - earlier) * 1e3:+.1f} mV over 2 ns), "
                     f"detector over replica {margin * 1e3:+.1f} mV")
    return {"code": code, "frequency": frequency, "swing": swing, "drift": swing - earlier, "margin": margin}


def supply_current(settings, code):
    """Supply current at rest with the tail at code, from an operating point."""
    name = f"rest_code{code}"
    body = circuit(settings, core_bench.constant_code(code), 0, [(0.0, CONTROL), (1e-9, CONTROL)], [])
    deck = "\n".join([f"* klovco {name}", body, ".control", "op", "print -i(vsupply)", ".endc", ".end"])
    ngspice.run(name, deck)
    with open(os.path.join(settings["dir"], f"{name}.log")) as stream:
        for line in stream:
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0] == "-i(vsupply)":
                return float(words[1])
    raise measure.MeasureError(f"{name}: no supply current in the log")


def detector_threshold(settings, results):
    """Swing at which the detector meets its replica, and the swing that one volt of vthr moves it."""
    ordered = sorted(results, key=lambda result: result["swing"])
    for below, above in zip(ordered[:-1], ordered[1:]):
        if below["margin"] <= 0 < above["margin"]:
            break
    else:
        raise measure.MeasureError("no two swing runs bracket the detector's threshold")
    gain = (above["margin"] - below["margin"]) / (above["swing"] - below["swing"])
    swing = below["swing"] - below["margin"] / gain
    steps = core_bench.replica_steps(settings, [-0.02, 0.02])
    replica_gain = (steps[0.02] - steps[-0.02]) / 0.04
    return {"threshold_swing": swing, "threshold_slope": replica_gain / gain}


def model_table(settings, parameters_path, points):
    """The model's steady frequency and swing at points (control, band, code), run in Icarus."""
    folder = settings["dir"]
    points_path = os.path.join(folder, "model_points.txt")
    with open(points_path, "w") as stream:
        stream.write("# vctrl band code vdd\n")
        for control, band, code in points:
            stream.write(f"{control:.6g} {band} {code} {settings['vdd']:.6g}\n")
    image = os.path.join(folder, "klovco_model_table.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("klovco_model.sv", "klovco_model_table.sv")]
    ngspice.progress("model: Icarus run of the fitted model")
    for command in (["iverilog", "-g2012", "-Wall", "-s", "klovco_model_table", "-o", image, *sources],
                    ["vvp", "-n", image, f"+model_parameters={parameters_path}", f"+points={points_path}"]):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise measure.MeasureError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()[:400]}")
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "point":
            values[int(words[1])] = (float(words[3]), float(words[5]))
    if sorted(values) != list(range(len(points))):
        raise measure.MeasureError(f"the model printed {len(values)} of {len(points)} points")
    return [values[index] for index in range(len(points))]


def main():
    settings = ngspice.environment()
    vdd, corner = settings["vdd"], settings["corner"]
    if ACCURACY not in SETTINGS:
        raise measure.MeasureError(f"MODEL_ACCURACY is {ACCURACY!r}, not one of {', '.join(SETTINGS)}")
    band = bands.calibration_band(os.environ["SIGNOFF_CORNER"])
    ngspice.progress(f"corner {corner}, vdd {vdd} V, seed {settings['seed']}, calibration band {band}, "
                     f"{ACCURACY} time step")
    spent = 0.0

    # Measure the tail current per code at rest, and find the start code from the small-signal conductance
    before = cpu_seconds()
    unit_current = (supply_current(settings, 31) - supply_current(settings, 0)) / 31
    ngspice.progress(f"tail current {unit_current * 1e6:.2f} uA a code")
    start_code = core_bench.start_code(settings, band, CONTROL)
    _, conductance = core_bench.small_signal_admittance(settings, band, CONTROL, START_CODE)
    spent += cpu_seconds() - before
    ngspice.progress(f"start code {start_code}; differential conductance at code {START_CODE}: "
                     f"{conductance * 1e3:.3f} mS")

    # Run the swing runs upwards from the start code
    seed = settings["seed"] * 1000
    swing_codes = sorted({min(start_code + offset, START_CODE) for offset in SWING_OFFSETS} | {START_CODE})
    with ProcessPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(timed, steady, (settings, seed + 20 + code, band, code)) for code in swing_codes]
        swing_runs = [job.result()[0] for job in jobs]
        spent += sum(job.result()[1] for job in jobs)

    # Fit swing against code
    # A run that dies away from code 31 is below the start code, and counts as no swing
    settled = [run for run in swing_runs if abs(run["drift"]) <= 0.02 * run["swing"]]
    settled += [dict(run, swing=0.0) for run in swing_runs if run["swing"] < DYING and run["drift"] < 0]
    # Fit the swing's three parameters on four settled runs at least, one more than they need;
    # a slow bank that starts late leaves its lowest codes still growing after the dwell
    if len(settled) < 4:
        raise measure.MeasureError(f"only {len(settled)} swing runs settled")
    ngspice.progress(f"swing fit on codes {', '.join(str(run['code']) for run in sorted(settled, key=lambda run: run['code']))}"
                     f", {len(swing_runs) - len(settled)} runs left out as unsettled")
    start = {"line_impedance": model.LINE_IMPEDANCE, "line_delay": model.LINE_DELAY,
             "fixed_capacitance": 150e-15, "band0_capacitance": 6e-15, "band1_capacitance": 12e-15,
             "band2_capacitance": 24e-15, "varactor_span": 40e-15, "varactor_middle": 0.6, "varactor_width": 0.25,
             "current_capacitance": 0.0, "unit_current": unit_current, "tank_resistance": 200.0,
             "pair_knee": 0.2, "pair_cubic": 5e-3, "swing_limit": 1.2, "fitted_supply": vdd,
             "temperature": float(os.environ["SIGNOFF_TEMP"])}
    parameters = model.fit_swing(start, [run["code"] for run in settled], [run["swing"] for run in settled], vdd,
                                 START_CODE, conductance)
    swing_error = float(np.max(np.abs(model.steady_swing(parameters, [run["code"] for run in settled], vdd)
                                      - [run["swing"] for run in settled])))
    before = cpu_seconds()
    detector = detector_threshold(settings, swing_runs)
    spent += cpu_seconds() - before

    # Take the code calibration ends at from the fitted swing: the least code that clears, plus one
    swings = model.steady_swing(parameters, np.arange(core_bench.CODES), vdd)
    clearing = np.nonzero(swings >= detector["threshold_swing"])[0]
    if not len(clearing):
        raise measure.MeasureError("no code's model swing clears the detector's threshold")
    calibration_code = min(int(clearing[0]) + 1, core_bench.CODES - 1)
    if PINNED_CODE is not None:
        ngspice.progress(f"calibration code {calibration_code} pinned to {PINNED_CODE} by MODEL_CALIBRATION_CODE")
        calibration_code = int(PINNED_CODE)
    check_code = calibration_code - 1
    ngspice.progress(f"calibration code {calibration_code}; fit there, check at code {check_code}")

    # Run the ramps at those codes, switching bands between ramps
    fit_segments = [(fit_band, FIT_CONTROLS) for fit_band in FIT_BANDS]
    check_segments = [(check_band, CHECK_CONTROLS) for check_band in CHECK_BANDS]
    with ProcessPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(timed, sweep, (settings, seed + 1, "fit_ramps", calibration_code, fit_segments)),
                pool.submit(timed, sweep, (settings, seed + 2, "check_ramps", check_code, check_segments))]
        (fit_points, _), (check_points, _) = (job.result() for job in jobs)
        spent += sum(job.result()[1] for job in jobs)

    # Fit the tank's capacitances at the measured swings
    controls, point_bands, codes, point_swings, frequencies = (np.array(column) for column in zip(*(
        fit_points + [(CONTROL, band, run["code"], run["swing"], run["frequency"]) for run in swing_runs
                      if run["frequency"] is not None])))
    parameters = model.fit_frequency(parameters, controls, point_bands, codes, point_swings, frequencies)
    fitted = model.resonance(parameters, model.tank_capacitance(parameters, controls, point_bands, codes,
                                                                point_swings))
    fit_error = float(np.max(np.abs(fitted / frequencies - 1)) * 100)

    # Write the parameters for the model
    path = os.path.join(settings["dir"], "parameters.txt")
    model.write_parameters(path, parameters, detector,
                           header=[f"klovco model parameters, corner {corner}, written by benches/model.py"])

    # Keep the transistors' points for the datasheet's plots
    with open(os.path.join(settings["dir"], "points.txt"), "w") as stream:
        stream.write("# use vctrl band code swing_v frequency_hz, transistors, corner " + corner + "\n")
        for use, points in (("fit", fit_points), ("check", check_points)):
            for control, point_band, code, swing, frequency in points:
                stream.write(f"{use} {control:.4f} {point_band} {code} {swing:.5f} {frequency:.6e}\n")
        for run in (run for run in swing_runs if run["frequency"] is not None):
            stream.write(f"swing {CONTROL:.4f} {band} {run['code']} {run['swing']:.5f} {run['frequency']:.6e}\n")

    # Run the model at the check points, and in every band at the calibration code
    band_points = [(CONTROL, each_band, calibration_code) for each_band in range(core_bench.BANDS)]
    table = model_table(settings, path, [(control, check_band, code) for control, check_band, code, _, _ in check_points]
                        + band_points)
    band_frequencies = [frequency for frequency, _ in table[len(check_points):]]
    table = table[:len(check_points)]
    errors = []
    for (control, check_band, code, swing, frequency), (model_frequency, model_swing) in zip(check_points, table):
        error = (model_frequency / frequency - 1) * 100
        errors.append(abs(error))
        ngspice.progress(f"check band {check_band} code {code} at {control:.2f} V: transistors {frequency / 1e9:.4f} GHz "
                         f"{swing:.3f} V, model {model_frequency / 1e9:.4f} GHz {model_swing:.3f} V, {error:+.3f} %")

    # Compare the committed parameters with this fit
    committed_path = os.path.join(COMMITTED, f"{corner}.txt")
    committed = model.read_parameters(committed_path, check=False)
    fresh = model.read_parameters(path)
    drift, worst = model.drift(committed, fresh)
    ngspice.progress(f"{os.path.relpath(committed_path, ROOT)} lies {drift:.4g} % from this fit, in {worst} "
                     f"({committed[worst]:.8g} against {fresh[worst]:.8g}); make model-parameters rewrites it")

    print(f"f_error_pct = {max(errors):.4f}")
    print(f"fit_error_pct = {fit_error:.4f}")
    print(f"swing_fit_error_mv = {swing_error * 1e3:.2f}")
    print(f"check_points = {len(errors)}")
    print(f"start_code = {start_code}")
    print(f"calibration_code = {calibration_code}")
    print(f"band_step_mhz = {max(abs(np.diff(band_frequencies))) / 1e6:.2f}")
    print(f"parameter_drift_pct = {drift:.4g}")
    print(f"fixed_capacitance_ff = {parameters['fixed_capacitance'] * 1e15:.3f}")
    for bit in range(3):
        print(f"band{bit}_capacitance_ff = {parameters[f'band{bit}_capacitance'] * 1e15:.3f}")
    print(f"varactor_span_ff = {parameters['varactor_span'] * 1e15:.3f}")
    print(f"varactor_middle_v = {parameters['varactor_middle']:.4f}")
    print(f"varactor_width_v = {parameters['varactor_width']:.4f}")
    print(f"current_capacitance_ff_per_ma = {parameters['current_capacitance'] * 1e12:.4f}")
    print(f"unit_current_ua = {parameters['unit_current'] * 1e6:.3f}")
    print(f"tank_resistance_ohm = {parameters['tank_resistance']:.2f}")
    print(f"pair_knee_v = {parameters['pair_knee']:.4f}")
    print(f"pair_cubic_ma_per_v3 = {parameters['pair_cubic'] * 1e3:.4f}")
    print(f"swing_limit_v = {parameters['swing_limit']:.4f}")
    print(f"detector_threshold_swing_v = {detector['threshold_swing']:.4f}")
    print(f"detector_threshold_slope = {detector['threshold_slope']:.4f}")
    print(f"cpu_minutes = {spent / 60:.2f}")


if __name__ == "__main__":
    ngspice.bench_main(main)
