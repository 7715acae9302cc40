"""Core with its lines and loads, for command benches"""

import os
import re

import numpy as np

from klovco import measure, ngspice

CODES = 32
BANDS = 8
EDGE = 50e-12
THRESHOLD = 0.15

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def digital_source(name, vdd, schedule):
    """A logic input that takes the given (time, level) values with real edges."""
    points, level = [(0.0, vdd * schedule[0][1])], schedule[0][1]
    for time, value in schedule[1:]:
        if value != level:
            points += [(time, vdd * level), (time + EDGE, vdd * value)]
            level = value
    return f"v{name} {name}_source 0 {pwl(points)}"


def constant_code(code):
    """Tail schedules that hold one code."""
    return [[(0.0, (code >> bit) & 1)] for bit in range(5)]


def circuit(settings, tail_schedules, band, control_points, kicks, threshold=THRESHOLD, band_schedules=None):
    """Core, lines, loads and sources; tail_schedules holds one (time, level) list per bit.

    band_schedules, where given, holds one (time, level) list per band bit and replaces band."""
    vdd = settings["vdd"]
    lines = [ngspice.includes(settings, standard_cells=True), ""]

    lines += ["* supplies and references",
              f"vsupply vdd_source 0 {vdd}",
              "rsupply vdd_source vdd 0.2",
              "iref iref 0 50u",
              "vdet_source vdet_source 0 0.6",
              "rdet vdet_source vdet 1k",
              f"vthr_source vthr_source 0 {0.6 + threshold}",
              "rthr vthr_source vthr 1k",
              f"vcontrol vctrl_source 0 {pwl(control_points)}",
              "* loop filter's output, its 1 pF shunt at the pin shorts the tank's second harmonic",
              "* 100 ohm keeps the pin within 16 mV of the model bench's fastest ramp",
              "rcontrol vctrl_source vctrl 100",
              "xcontrolshunt vctrl 0 cap_cmim w=25.8u l=25.8u", ""]

    lines.append("* tail and band inputs, 50 ohm sources into kit inverters")
    for bit, schedule in enumerate(tail_schedules):
        lines += [digital_source(f"tail{bit}", vdd, schedule),
                  f"rtail{bit} tail{bit}_source tail{bit}_in 50",
                  f"xtailinv{bit} tailb{bit} tail{bit}_in vdd 0 sg13g2_inv_1",
                  f"xtaildrive{bit} tail{bit} tailb{bit} vdd 0 sg13g2_inv_4"]
    if band_schedules is None:
        band_schedules = [[(0.0, (band >> bit) & 1)] for bit in range(3)]
    for bit, schedule in enumerate(band_schedules):
        # Drive each bit's source inverted, since the kit inverter turns it back
        inverted = [(time, 1 - level) for time, level in schedule]
        lines += [digital_source(f"band{bit}", vdd, inverted),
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
              "* 5.77 um square, 50 fF per buffer output",
              "xoutloadp outp 0 cap_cmim w=5.77u l=5.77u",
              "xoutloadn outn 0 cap_cmim w=5.77u l=5.77u", ""]

    # Kick one tank node with seeded 20 ps pulses
    points = [(0.0, 0.0)]
    for time, amplitude in kicks:
        points += [(time, 0.0), (time + 5e-12, amplitude), (time + 25e-12, amplitude), (time + 30e-12, 0.0)]
    lines += ["* start-up kick", f"ikick 0 tankp {pwl(points)}"]
    return "\n".join(lines)


def transient(name, body, stop, vectors=(), step=2e-12, reltol=None):
    """Run a transient and return the tank's difference, the control and any vectors.

    The maximum step is 2 ps and the tolerance the header's unless step and reltol say otherwise."""
    saved = {"differential": "v(tankp) - v(tankn)", "control": "v(vctrl)", "tail": "v(xcore.tail)", **dict(vectors)}
    nodes = sorted({node for expression in saved.values() for node in _nodes(expression)})
    deck = "\n".join([
        f"* klovco {name}",
        body,
        *([f".option reltol={reltol:g}"] if reltol is not None else []),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(nodes),
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        *(f"let {key} = {expression}" for key, expression in saved.items()),
        f"wrdata {name}.txt " + " ".join(saved),
        ".endc",
        ".end"])
    path, = ngspice.run(name, deck, outputs=[f"{name}.txt"])
    return measure.read_wrdata(path)


def _nodes(expression):
    return re.findall(r"[vi]\([^)]*\)", expression)


def window_swing(time, values, start, stop):
    """Swing in the window; half the peak-to-peak where the tank does not oscillate."""
    try:
        return measure.swing(time, values, start, stop)
    except measure.MeasureError:
        chosen = (time >= start) & (time <= stop)
        if chosen.sum() < 2:
            raise
        return float((values[chosen].max() - values[chosen].min()) / 2)


def replica_steps(settings, thresholds, threshold=THRESHOLD):
    """Replica output at each threshold less its output at the run's threshold, from a .dc sweep of vthr.

    The replica sits at rest, so a trial run at one threshold can be judged at another by this DC step."""
    vdd = settings["vdd"]
    levels = sorted(set(thresholds) | {threshold})
    lines = [ngspice.includes(settings), "",
             f"vsupply vdd 0 {vdd}",
             "iref iref 0 50u",
             "vdet vdet 0 0.6",
             f"vthr vthr 0 {0.6 + threshold}",
             "xcore vdd 0 0 0 vctrl iref 0 0 0 0 0 0 0 0 vco_core",
             "vcontrol vctrl 0 0.6",
             "xbias vdd 0 iref nbias bias",
             "xdetector vdd 0 0 0 vdet vthr nbias det ref peak_detector"]
    low, high = 0.6 + min(levels) - 0.005, 0.6 + max(levels) + 0.005
    deck = "\n".join(["* klovco replica steps", *lines, ".control", "save v(ref)", "set wr_singlescale",
                      "set wr_vecnames", f"dc vthr {low:.6g} {high:.6g} 0.001", "let replica = v(ref)",
                      "wrdata replica.txt replica", ".endc", ".end"])
    path, = ngspice.run("replica_steps", deck, outputs=["replica.txt"], folder=settings["dir"])
    # Read the sweep, whose scale wrdata names v-sweep rather than time
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 or len(table) < 2 or not np.all(np.diff(table[:, 0]) > 0):
        raise measure.MeasureError(f"{path}: not a rising sweep of one vector")
    at = {level: float(np.interp(0.6 + level, table[:, 0], table[:, 1])) for level in levels}
    return {level: at[level] - at[threshold] for level in thresholds}


def sar_trim(settings, generator, band, control, thresholds=(THRESHOLD,), swing_to_clear=None, dwell=20e-9,
             name="trim", steps=None, step=2e-12, reltol=None):
    """Search the tail code as the calibration logic does, one short run a trial, for several thresholds.

    Each trial runs at the nominal threshold and is judged at every threshold: it clears where the
    detector's hold node ends above its replica's, moved by the replica's DC step to that threshold,
    or where given, where the tank's swing reaches swing_to_clear. Trials are shared between the
    thresholds' searches. Returns the final code per threshold (the smallest code that clears, plus
    one, at most 31) and each trial's swing and detector margin at the nominal threshold. Pass the
    replica's steps where several searches run at once, since each search would otherwise run them
    in the same folder. step and reltol go to each trial's transient."""
    if swing_to_clear is None and steps is None:
        steps = replica_steps(settings, thresholds)
    trials = {}

    # Run one trial code, once
    def trial(code):
        if code not in trials:
            kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
            body = circuit(settings, constant_code(code), band, [(0.0, control), (dwell, control)], kicks)
            data = transient(f"{name}_band{band}_code{code}", body, dwell, {"detector": "v(det) - v(ref)"},
                             step=step, reltol=reltol)
            late = data["time"] >= dwell - 2e-9
            trials[code] = {"swing": window_swing(data["time"], data["differential"], dwell - 2e-9, dwell),
                            "margin": float(data["detector"][late].mean()),
                            "tail": float(data["tail"][late].mean())}
            ngspice.progress(f"{name}: band {band} code {code:2d} swing {trials[code]['swing']:.3f} V, "
                             f"detector over replica {trials[code]['margin'] * 1e3:+.1f} mV")
        return trials[code]

    finals = {}
    for level in ([None] if swing_to_clear is not None else thresholds):
        largest_short = 0
        for bit in reversed(range(5)):
            code = largest_short | (1 << bit)
            result = trial(code)
            if swing_to_clear is None:
                cleared = result["margin"] - steps[level] > 0
            else:
                cleared = result["swing"] >= swing_to_clear
            if not cleared:
                largest_short = code
        if largest_short in (0, CODES - 1):
            raise measure.MeasureError(f"{name}: the search in band {band} ends at code {largest_short}, "
                                       "where calibration fails")
        finals[level] = min(largest_short + 2, CODES - 1)
    return finals, trials


def least_code(seed, clears, low=1, high=CODES - 1):
    """The least code from low to high for which clears(code) holds, stepping one code at a time from seed.

    clears must hold at every code above one where it holds, as the tank's swing grows with the code;
    then this is the code that a binary search finds, in fewer trials from a good seed. Returns None
    where no code up to high clears."""
    code = min(max(seed, low), high)
    if clears(code):
        while code > low and clears(code - 1):
            code -= 1
        return code
    while code < high:
        code += 1
        if clears(code):
            return code
    return None


def small_signal_admittance(settings, band, control, code, low=9e9, high=15e9, points=601):
    """Differential admittance of the tank with the tail at code, at the frequency where it is real.

    Returns that frequency and the conductance there; a negative conductance means the pair
    overcomes the tank's loss, so the oscillator starts from noise."""
    name = f"admittance_band{band}_v{control:g}_code{code}"
    body = circuit(settings, constant_code(code), band, [(0.0, control), (1e-9, control)], [])
    deck = "\n".join([f"* klovco {name}", body, "itest tankn tankp dc 0 ac 1", ".control",
                      f"ac lin {points} {low:.6g} {high:.6g}",
                      "let admittance = 1 / (v(tankp) - v(tankn))",
                      "let conductance = real(admittance)", "let susceptance = imag(admittance)",
                      "set wr_singlescale", "set wr_vecnames",
                      "wrdata admittance.txt conductance susceptance", ".endc", ".end"])
    path, = ngspice.run(name, deck, outputs=["admittance.txt"],
                        folder=os.path.join(settings["dir"], name))
    table = measure.read_wrdata(path)
    frequency, conductance, susceptance = table["frequency"], table["conductance"], table["susceptance"]
    crossing = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossing) != 1:
        raise measure.MeasureError(f"{name}: the susceptance crosses zero {len(crossing)} times in the sweep")
    index = crossing[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    return (float(frequency[index] + share * (frequency[index + 1] - frequency[index])),
            float(conductance[index] + share * (conductance[index + 1] - conductance[index])))


def start_code(settings, band, control):
    """The least code whose pair overcomes the tank's loss, by bisection of the small-signal conductance."""
    low, high = 0, CODES - 1
    if small_signal_admittance(settings, band, control, high)[1] >= 0:
        raise measure.MeasureError(f"the tank in band {band} does not start at code {high}")
    while high - low > 1:
        middle = (low + high) // 2
        if small_signal_admittance(settings, band, control, middle)[1] < 0:
            high = middle
        else:
            low = middle
    return high


def steady_run(settings, generator, band, control, code, stop=12e-9, vectors=(), step=2e-12, reltol=None):
    """One run at a fixed code, band and control; returns the data and the last 2 ns's frequency and swing.

    The frequency is as measured; take measure.corrected_frequency from the data for the true one."""
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, constant_code(code), band, [(0.0, control), (stop, control)], kicks)
    data = transient(f"steady_band{band}_code{code}", body, stop, vectors, step=step, reltol=reltol)
    time, differential = data["time"], data["differential"]
    return data, measure.frequency(time, differential, stop - 2e-9, stop), measure.swing(time, differential, stop - 2e-9, stop)


def ramp_run(settings, generator, band, code, low=0.2, high=1.0, hold=10e-9, ramp=40e-9, end_hold=2e-9):
    """Hold the control at low, ramp it to high; returns (control, frequency) per cycle over the ramp."""
    stop = hold + ramp + end_hold
    control = [(0.0, low), (hold, low), (hold + ramp, high), (stop, high)]
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    data = transient(f"ramp_band{band}_code{code}", circuit(settings, constant_code(code), band, control, kicks), stop)
    middles, frequencies = measure.cycle_frequencies(data["time"], data["differential"])
    inside = (middles >= hold) & (middles <= hold + ramp)
    return np.interp(middles[inside], data["time"], data["control"]), frequencies[inside], data
