"""Core with its lines and loads, for command benches"""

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


def circuit(settings, tail_schedules, band, control_points, kicks, threshold=THRESHOLD):
    """Core, lines, loads and sources; tail_schedules holds one (time, level) list per bit."""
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
              "rcontrol vctrl_source vctrl 1k", ""]

    lines.append("* tail and band inputs, 50 ohm sources into kit inverters")
    for bit, schedule in enumerate(tail_schedules):
        lines += [digital_source(f"tail{bit}", vdd, schedule),
                  f"rtail{bit} tail{bit}_source tail{bit}_in 50",
                  f"xtailinv{bit} tailb{bit} tail{bit}_in vdd 0 sg13g2_inv_1",
                  f"xtaildrive{bit} tail{bit} tailb{bit} vdd 0 sg13g2_inv_4"]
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
              "* 5.77 um square, 50 fF per buffer output",
              "xoutloadp outp 0 cap_cmim w=5.77u l=5.77u",
              "xoutloadn outn 0 cap_cmim w=5.77u l=5.77u", ""]

    # Kick one tank node with seeded 20 ps pulses
    points = [(0.0, 0.0)]
    for time, amplitude in kicks:
        points += [(time, 0.0), (time + 5e-12, amplitude), (time + 25e-12, amplitude), (time + 30e-12, 0.0)]
    lines += ["* start-up kick", f"ikick 0 tankp {pwl(points)}"]
    return "\n".join(lines)


def transient(name, body, stop, vectors=()):
    """Run a transient with a 2 ps step and return the tank's difference, the control and any vectors."""
    saved = {"differential": "v(tankp) - v(tankn)", "control": "v(vctrl)", "tail": "v(xcore.tail)", **dict(vectors)}
    nodes = sorted({node for expression in saved.values() for node in _nodes(expression)})
    deck = "\n".join([
        f"* klovco {name}",
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(nodes),
        f"tran 2p {stop:.6g} 0 2p",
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


def sar_trim(settings, generator, band, control, swing_to_clear=None, threshold=THRESHOLD, dwell=20e-9):
    """Search the tail code as the calibration logic does, one short run a trial.

    A trial clears where the detector's hold node ends above its replica's, with the replica's gates
    at vdet + threshold, or where given, where the tank's swing reaches swing_to_clear. Returns the
    final code (the smallest code that clears, plus one, at most 31) and the swing of each trial."""
    largest_short, trials = 0, {}
    vectors = {"detector": "v(det) - v(ref)"}
    for bit in reversed(range(5)):
        trial = largest_short | (1 << bit)
        kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
        body = circuit(settings, constant_code(trial), band, [(0.0, control), (dwell, control)], kicks, threshold)
        data = transient(f"trial_code{trial}", body, dwell, vectors)
        trials[trial] = window_swing(data["time"], data["differential"], dwell - 2e-9, dwell)
        if swing_to_clear is None:
            late = data["time"] >= dwell - 2e-9
            cleared = data["detector"][late].mean() > 0
        else:
            cleared = trials[trial] >= swing_to_clear
        ngspice.progress(f"trim: code {trial:2d} swing {trials[trial]:.3f} V, {'clears' if cleared else 'short'}")
        if not cleared:
            largest_short = trial
    if largest_short in (0, CODES - 1):
        raise measure.MeasureError(f"the search ends at code {largest_short}, where calibration fails")
    return min(largest_short + 2, CODES - 1), trials


def steady_run(settings, generator, band, control, code, stop=12e-9, vectors=()):
    """One run at a fixed code, band and control; returns the data and the last 2 ns's frequency and swing."""
    kicks = [(generator.uniform(0.1e-9, 0.5e-9), generator.uniform(2e-6, 5e-6))]
    body = circuit(settings, constant_code(code), band, [(0.0, control), (stop, control)], kicks)
    data = transient(f"steady_band{band}_code{code}", body, stop, vectors)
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
