"""The core model's equations and their fit, as model/klovco_model.sv has them"""

import math

import numpy as np

ANGLES = 64
LINE_IMPEDANCE = 50.0
LINE_DELAY = 12.1e-12

# Parameters of the model file, in its order
NAMES = ["line_impedance", "line_delay", "fixed_capacitance", "band0_capacitance", "band1_capacitance",
         "band2_capacitance", "varactor_span", "varactor_middle", "varactor_width", "current_capacitance",
         "unit_current", "tank_resistance", "pair_knee", "pair_cubic", "swing_limit", "fitted_supply", "temperature"]

_ANGLE = 2 * math.pi * (np.arange(ANGLES) + 0.5) / ANGLES


class FitError(Exception):
    """The fit did not converge, has too few points or leaves a parameter's physical range."""


# Physical range of each parameter, SI units
BOUNDS = {
    "line_impedance": (20.0, 100.0),
    "line_delay": (1e-12, 30e-12),
    "fixed_capacitance": (50e-15, 400e-15),
    "band0_capacitance": (0.5e-15, 100e-15),
    "band1_capacitance": (0.5e-15, 100e-15),
    "band2_capacitance": (0.5e-15, 100e-15),
    "varactor_span": (5e-15, 150e-15),
    "varactor_middle": (-0.5, 1.5),
    "varactor_width": (0.02, 1.0),
    # 10 fF a milliampere of tail current, 25 fF at full scale, each way
    "current_capacitance": (-1e-11, 1e-11),
    "unit_current": (10e-6, 300e-6),
    "tank_resistance": (100.0, 20e3),
    "pair_knee": (0.05, 20.0),
    "pair_cubic": (1e-5, 1.0),
    # Differential peak swing: the core's nodes swing within about twice the supply each way
    "swing_limit": (0.2, 4.0),
    "fitted_supply": (1.0, 1.4),
    "temperature": (-40.0, 125.0),
    "detector_threshold_swing": (0.1, 1.5),
    "detector_threshold_slope": (0.5, 10.0),
}

# Scale of each parameter for the drift between two fits, where its own value is no scale
# A parameter that can be near zero takes its bound; the varactor's middle takes the control's range
DRIFT_SCALES = {"current_capacitance": BOUNDS["current_capacitance"][1], "varactor_middle": 0.8}


def check_bounds(p):
    """Raise FitError if any parameter in p lies outside its physical range."""
    outside = [f"{name} {p[name]:.6g} outside {low:.6g} to {high:.6g}"
               for name, (low, high) in BOUNDS.items()
               if name in p and not (math.isfinite(p[name]) and low <= p[name] <= high)]
    if outside:
        raise FitError("; ".join(outside))


def bounded(name, x):
    """The parameter's value for an unbounded solver variable x, inside its range."""
    low, high = BOUNDS[name]
    return low + (high - low) / (1 + math.exp(-x)) if x > -700 else low


def unbounded(name, value):
    """The solver variable for a value, which must lie strictly inside its range."""
    low, high = BOUNDS[name]
    share = (value - low) / (high - low)
    if not 0 < share < 1:
        raise FitError(f"{name} starts at {value:.6g}, outside {low:.6g} to {high:.6g}")
    return math.log(share / (1 - share))


def drift(committed, fresh):
    """Largest difference between two parameter sets in percent, each over its own scale.

    Returns (percent, name). Each parameter is taken relative to its fresh value, except those in
    DRIFT_SCALES, which can lie near zero."""
    missing = [name for name in fresh if name not in committed]
    if missing:
        raise FitError(f"the committed parameters lack {', '.join(missing)}")
    largest, worst = 0.0, None
    for name, value in fresh.items():
        scale = DRIFT_SCALES.get(name, abs(value))
        if scale == 0:
            raise FitError(f"{name} is zero and has no scale")
        difference = abs(committed[name] - value) / scale * 100
        if not math.isfinite(difference):
            raise FitError(f"{name}: the committed value {committed[name]!r} is not finite")
        if worst is None or difference > largest:
            largest, worst = difference, name
    return largest, worst


def varactor(p, across):
    return p["varactor_span"] * (1 + np.tanh((across - p["varactor_middle"]) / p["varactor_width"])) / 2


def varactor_large_signal(p, control, node_amplitude):
    """(1/pi) integral over a cycle of C(vctrl - a cos t) sin^2 t: the charge's fundamental over a."""
    control, node_amplitude = np.broadcast_arrays(np.asarray(control, float), np.asarray(node_amplitude, float))
    across = control[..., None] - node_amplitude[..., None] * np.cos(_ANGLE)
    return (varactor(p, across) * np.sin(_ANGLE) ** 2).sum(axis=-1) * 2 / ANGLES


def tank_capacitance(p, control, band, code, swing):
    band, code = np.asarray(band, int), np.asarray(code, float)
    total = (p["fixed_capacitance"] + p["current_capacitance"] * p["unit_current"] * code
             + varactor_large_signal(p, control, np.asarray(swing, float) / 2))
    for bit in range(3):
        total = total + ((band >> bit) & 1) * p[f"band{bit}_capacitance"]
    return total


def resonance(p, capacitance):
    """Solve tan(omega l / v) = 1 / (omega C0 Z0) below the line's quarter wave, in Hz."""
    capacitance = np.asarray(capacitance, float)
    low = np.full(capacitance.shape, 1e6)
    high = np.full(capacitance.shape, math.pi / (2 * p["line_delay"]))
    for _ in range(50):
        omega = (low + high) / 2
        above = np.tan(omega * p["line_delay"]) > 1 / (omega * capacitance * p["line_impedance"])
        high = np.where(above, omega, high)
        low = np.where(above, low, omega)
    return (low + high) / 2 / (2 * math.pi)


def pair_fundamental(p, current, swing):
    """The pair's differential current fundamental at swing A: gm A - 3/4 g3 A^3, gm = I / knee."""
    return np.asarray(current, float) / p["pair_knee"] * swing - 0.75 * p["pair_cubic"] * np.asarray(swing, float) ** 3


def free_swing(p, code):
    """Swing where the pair's fundamental meets the tank's loss: A^2 = 4/3 (I / knee - 1 / R) / g3."""
    excess = p["unit_current"] * np.asarray(code, float) / p["pair_knee"] - 1 / p["tank_resistance"]
    return np.sqrt(4 / 3 * np.maximum(excess, 0.0) / p["pair_cubic"])


def limited(p, free_swing, supply):
    ceiling = p["swing_limit"] + 2 * (supply - p["fitted_supply"])
    free_swing = np.asarray(free_swing, float)
    if ceiling <= 0:
        return np.zeros(free_swing.shape)
    return free_swing / (1 + (free_swing / ceiling) ** 4) ** 0.25


def steady_swing(p, code, supply):
    return limited(p, free_swing(p, code), supply)


def steady_frequency(p, control, band, code, supply):
    return resonance(p, tank_capacitance(p, control, band, code, steady_swing(p, code, supply)))


def least_squares(residuals, start, iterations=60):
    """Levenberg-Marquardt on a residual function of a parameter vector; returns the vector."""
    x = np.array(start, float)
    damping = 1e-3
    error = residuals(x)
    if len(error) <= len(x):
        raise FitError(f"{len(error)} points for {len(x)} parameters")
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for index in range(len(x)):
            step = 1e-6 * max(abs(x[index]), 1e-3)
            moved = x.copy()
            moved[index] += step
            jacobian[:, index] = (residuals(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + change
            trial_error = residuals(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 10
            if damping > 1e9:
                return x
        if np.max(np.abs(change) / np.maximum(np.abs(x), 1e-12)) < 1e-7:
            break
    if not np.isfinite(cost):
        raise FitError("the fit ended on a non-finite error")
    return x


def fit_swing(p, codes, swings, supply, conductance_code, conductance):
    """Fit pair_knee, pair_cubic and swing_limit to swing against code; unit_current stays given.

    The tank's differential conductance at conductance_code, 1 / R - I / knee, ties tank_resistance
    to pair_knee: swing alone gives only the start current knee / R and the slope 4 / (3 g3 knee)."""
    codes, swings = np.asarray(codes, float), np.asarray(swings, float)
    current = p["unit_current"] * conductance_code

    def model(x):
        knee = bounded("pair_knee", x[0])
        loss = conductance + current / knee
        if loss <= 0:
            return None
        return dict(p, pair_knee=knee, tank_resistance=1 / loss, pair_cubic=bounded("pair_cubic", x[1]),
                    swing_limit=bounded("swing_limit", x[2]))

    def residuals(x):
        trial = model(x)
        if trial is None:
            return np.full(codes.shape, np.inf)
        return (steady_swing(trial, codes, supply) - swings) / 0.01

    # Start from a straight line through the square of the swing against current
    if conductance >= 0:
        raise FitError(f"the tank has no negative conductance at code {conductance_code}")
    running = (swings > 0) & (swings < 0.85 * swings.max())
    if running.sum() < 2:
        raise FitError("fewer than two running swings below the top")
    slope, offset = np.polyfit(p["unit_current"] * codes[running], swings[running] ** 2, 1)
    start_current = -offset / slope
    if slope <= 0 or not 0 < start_current < current:
        raise FitError(f"the swing's square does not rise from a start below code {conductance_code}")
    knee = (current - start_current) / -conductance
    start = [unbounded("pair_knee", _inside("pair_knee", knee)),
             unbounded("pair_cubic", _inside("pair_cubic", 4 / (3 * slope * knee))),
             unbounded("swing_limit", _inside("swing_limit", 1.5 * swings.max()))]
    fitted = model(least_squares(residuals, start))
    if fitted is None:
        raise FitError("the fit left the tank with no loss")
    check_bounds(fitted)
    return fitted


def _inside(name, value):
    """A start value moved inside its parameter's range, a thousandth of the range from its ends."""
    low, high = BOUNDS[name]
    margin = (high - low) * 1e-3
    return min(max(value, low + margin), high - margin)


FREQUENCY_FITTED = ["fixed_capacitance", "band0_capacitance", "band1_capacitance", "band2_capacitance",
                    "varactor_span", "varactor_middle", "varactor_width", "current_capacitance"]


def fit_frequency(p, control, band, code, swing, frequency):
    """Fit the tank's capacitances and the varactor's curve to measured frequency at measured swing."""
    control, band, code = np.asarray(control, float), np.asarray(band, int), np.asarray(code, float)
    swing, frequency = np.asarray(swing, float), np.asarray(frequency, float)

    def model(x):
        return dict(p, **{name: bounded(name, value) for name, value in zip(FREQUENCY_FITTED, x)})

    def residuals(x):
        trial = model(x)
        return (resonance(trial, tank_capacitance(trial, control, band, code, swing)) / frequency - 1) / 1e-3

    start = [unbounded(name, _inside(name, p[name])) for name in FREQUENCY_FITTED]
    fitted = model(least_squares(residuals, start))
    check_bounds(fitted)
    return fitted


def write_parameters(path, p, detector, header=()):
    """Write the model's file: comment lines, then "name value" lines."""
    check_bounds(dict(p, **{f"detector_{name}": value for name, value in detector.items()}))
    with open(path, "w") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        for name in NAMES:
            stream.write(f"{name} {p[name]:.8g}\n")
        for name, value in detector.items():
            stream.write(f"detector_{name} {value:.8g}\n")


def read_parameters(path, check=True):
    """A parameter file's values by name; with check, each must lie in its physical range."""
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2:
                raise FitError(f"{path}:{number}: not a name and a value")
            values[words[0]] = float(words[1])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    if check:
        try:
            check_bounds(values)
        except FitError as error:
            raise FitError(f"{path}: {error}") from None
    return values
