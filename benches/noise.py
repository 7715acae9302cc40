"""Leeson estimate of phase noise from .noise and the tank's phase slope"""

import itertools
import math
import os
import random
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands, core_bench, measure, ngspice  # noqa: E402

CONTROL = 0.6
OFFSET = 1e6
BOLTZMANN = 1.380649e-23
# Maximum step and tolerance of the trim and steady runs
# Against 2 ps and the header's reltol 1e-4 they move no figure beyond its accuracy (design review,
# noise bench). NOISE_STEP_PS and NOISE_RELTOL override them to compare settings.
STEP = float(os.environ.get("NOISE_STEP_PS", "4")) * 1e-12
RELTOL = float(os.environ.get("NOISE_RELTOL", "1e-3"))


def active_devices(netlist):
    """Instances of the core with a terminal on its tail net: the pair and the tail DAC's units.

    Every other noise source is the resonator's loss or a load. The rule holds on the schematic and
    on the extraction alike, where Magic names the devices X0, X1 and so on."""
    with open(netlist) as stream:
        text = stream.read().replace("\n+", " ")
    found = re.search(r"(?ims)^\.subckt\s+vco_core\s.*?^\.ends", text)
    if not found:
        raise measure.MeasureError(f"{netlist} holds no vco_core")
    active, gates = [], set()
    for line in found[0].split("\n")[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        # Take the nodes: the words before the first parameter, less the subcircuit's name
        positional = [word.lower() for word in itertools.takewhile(lambda word: "=" not in word, words[1:])]
        nodes = positional[:-1]
        if "tail" in nodes:
            active.append(words[0].lower())
            gates.add(nodes[1])
    # Check that both the pair (gates on the tank) and the units (other gates) are there
    if not {"tankp", "tankn"} <= gates or not gates - {"tankp", "tankn"}:
        raise measure.MeasureError(f"the core's devices on its tail have gates {sorted(gates)}, not the pair's and the units'")
    return active


def small_signal(settings, band, code, name, analysis, output):
    """Run one small-signal analysis at a fixed code with a differential test current on the tank."""
    body = core_bench.circuit(settings, core_bench.constant_code(code), band, [(0.0, CONTROL), (1e-9, CONTROL)], [])
    deck = "\n".join([f"* klovco {name}", body, "itest tankn tankp dc 0 ac 1", ".control", analysis, ".endc", ".end"])
    path, = ngspice.run(name, deck, outputs=[output])
    return path


def tank_impedance(settings, band, centre):
    """Resonance, resistance and phase-slope Q of the tank with the tail off."""
    analysis = "\n".join([
        f"ac lin 801 {centre * 0.8:.6g} {centre * 1.2:.6g}",
        "let magnitude = abs(v(tankp) - v(tankn))",
        "let phase = cph(v(tankp) - v(tankn))",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata impedance.txt magnitude phase"])
    table = measure.read_wrdata(small_signal(settings, band, 0, "impedance", analysis, "impedance.txt"))
    frequency = table["frequency"]
    magnitude, phase = table["magnitude"], table["phase"]
    crossing = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(crossing) != 1:
        raise measure.MeasureError(f"the tank's phase crosses zero {len(crossing)} times in the sweep")
    index = crossing[0]
    share = phase[index] / (phase[index] - phase[index + 1])
    resonance = frequency[index] + share * (frequency[index + 1] - frequency[index])
    resistance = magnitude[index] + share * (magnitude[index + 1] - magnitude[index])
    slope = (phase[index + 1] - phase[index]) / (frequency[index + 1] - frequency[index])
    return resonance, resistance, abs(slope) * resonance / 2


def noise_factor(settings, band, code, resonance):
    """Total noise over the noise of the resonator's losses and loads, at resonance."""
    analysis = "\n".join([
        f"noise v(tankp,tankn) itest lin 3 {resonance * 0.999:.6g} {resonance * 1.001:.6g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw all"])
    table = measure.read_raw(small_signal(settings, band, code, "noise", analysis, "noise.raw"))
    total = table["onoise_spectrum"][1] ** 2

    # Keep each device's own total; its parts carry its name and a suffix
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in dict.fromkeys(names) if not any(name.startswith(other + "_") for other in names)]
    parts = {name: table[name][1] ** 2 for name in devices}
    if abs(sum(parts.values()) / total - 1) > 0.01:
        raise measure.MeasureError(f"the devices' noise adds up to {sum(parts.values()):.4g}, not {total:.4g} V2/Hz")
    instances = active_devices(settings["netlist"])
    pattern = re.compile(r"xcore\.(" + "|".join(map(re.escape, instances)) + r")(?!\w)")
    active = sum(value for name, value in parts.items() if pattern.search(name))
    ngspice.progress(f"noise: {total:.4g} V2/Hz, {active / total:.1%} from the pair and tail")
    if not 0 < active < total:
        raise measure.MeasureError(f"the pair and tail give {active:.3g} of {total:.3g} V2/Hz, which can't be a share")
    return total / (total - active)


def main():
    settings = ngspice.environment()
    generator = random.Random(settings["seed"])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "25")) + 273.15
    band = bands.calibration_band(settings["corner"])
    ngspice.progress(f"corner {settings['corner']}, vdd {settings['vdd']} V, band {band}, seed {settings['seed']}, "
                     f"{STEP * 1e12:g} ps, reltol {RELTOL:g}")

    # Calibrate the tail as the logic does, then run the tank there
    finals, _ = core_bench.sar_trim(settings, generator, band, CONTROL, step=STEP, reltol=RELTOL)
    code = finals[core_bench.THRESHOLD]
    stop = 20e-9
    data, _, swing = core_bench.steady_run(settings, generator, band, CONTROL, code, stop=stop, step=STEP, reltol=RELTOL)
    carrier = measure.corrected_frequency(data["time"], data["differential"], stop - 2e-9, stop)

    # Tank with the tail off, then noise at the calibrated bias
    resonance, resistance, quality = tank_impedance(settings, band, carrier)
    factor = noise_factor(settings, band, code, resonance)

    # Leeson, thermal only: flicker upconversion and tail noise near 2 f0 are outside a linear .noise
    power = swing ** 2 / (2 * resistance)
    ratio = 2 * factor * BOLTZMANN * kelvin / power * (carrier / (2 * quality * OFFSET)) ** 2
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"carrier_ghz = {carrier / 1e9:.4f}")
    print(f"swing_v = {swing:.4f}")
    print(f"resonance_ghz = {resonance / 1e9:.4f}")
    print(f"tank_resistance_ohm = {resistance:.1f}")
    print(f"phase_slope_q = {quality:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"carrier_power_dbm = {10 * math.log10(power / 1e-3):.2f}")
    print(f"pn_1mhz_dbc = {10 * math.log10(ratio):.2f}")


if __name__ == "__main__":
    ngspice.bench_main(main)
