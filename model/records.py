"""Long records of the real-number model

Run the Icarus model over every band, every tail code and vctrl 0.2 to 1.0 V at each corner's
fitted supply, write one CSV a corner and summarise what calibration would get from each band.

usage: records.py PARAMETERS_FOLDER OUT_FOLDER [CORNER ...]
"""

import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands, model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BANDS = range(8)
CODES = range(32)
CONTROLS = np.round(np.arange(0.2, 1.0001, 0.05), 3)
TARGET = (11.8e9, 12.4e9)
WINDOW = (0.4, 0.8)

# Two corners at a time, about a minute each
WORKERS = 2


class RecordError(Exception):
    """A corner's record could not be made whole."""


def progress(text):
    print(f"records: {text}", flush=True)


def calibration_code(swings, threshold):
    """The code calibration settles on: the least code whose swing clears the threshold, plus one."""
    for code in CODES:
        if swings[code] > threshold:
            return min(code + 1, CODES[-1])
    return None


def compile_table(folder):
    image = os.path.join(folder, "klovco_model_table.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("klovco_model.sv", "klovco_model_table.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "klovco_model_table", "-o", image, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise RecordError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")
    return image


def run_corner(image, parameters_path, folder, corner):
    """Every band, code and control at the corner's supply, as rows from the Icarus table."""
    parameters = model.read_parameters(parameters_path)
    if "detector_threshold_swing" not in parameters:
        raise RecordError(f"{parameters_path} has no detector_threshold_swing")
    supply = parameters["fitted_supply"]
    points = [(control, band, code) for band in BANDS for code in CODES for control in CONTROLS]
    points_path = os.path.join(folder, f"{corner}_points.txt")
    with open(points_path, "w") as stream:
        stream.write(f"# vctrl band code vdd, corner {corner}, written by model/records.py\n")
        for control, band, code in points:
            stream.write(f"{control:.3f} {band} {code} {supply:.6g}\n")

    progress(f"{corner}: {len(points)} points at {supply:g} V in Icarus")
    result = subprocess.run(["vvp", "-n", image, f"+model_parameters={parameters_path}", f"+points={points_path}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{corner}.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "fatal" in output.lower() or "error" in output.lower():
        raise RecordError(f"{corner}: vvp failed: {output.strip()[-400:]}")

    # Take every numbered point once and the closing count
    values, closing = {}, None
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "point":
            values[int(words[1])] = (float(words[3]), float(words[5]))
        elif len(words) == 2 and words[0] == "points":
            closing = int(words[1])
    if closing != len(points) or sorted(values) != list(range(len(points))):
        raise RecordError(f"{corner}: the model printed {len(values)} points and counted {closing}, "
                          f"not {len(points)}")
    rows = [(control, band, code, supply, *values[index]) for index, (control, band, code) in enumerate(points)]
    with open(os.path.join(folder, f"{corner}.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["vctrl", "band", "code", "vdd", "frequency_hz", "swing_v"])
        for control, band, code, vdd, frequency, swing in rows:
            writer.writerow([f"{control:.3f}", band, code, f"{vdd:.6g}", f"{frequency:.9e}", f"{swing:.6f}"])
    progress(f"{corner}: {corner}.csv written")
    return parameters, rows


def summarise(corner, parameters, rows):
    """Summary lines of one corner, and notes on anything the model does that it should not."""
    threshold = parameters["detector_threshold_swing"]
    frequency = np.zeros((len(BANDS), len(CODES), len(CONTROLS)))
    swings = np.zeros(len(CODES))
    for control, band, code, _, hertz, swing in rows:
        frequency[band, code, int(np.argmin(np.abs(CONTROLS - control)))] = hertz
        swings[code] = swing
    code = calibration_code(swings, threshold)
    inside = [index for index in CODES if WINDOW[0] <= swings[index] <= WINDOW[1]]
    lines, notes = [], []
    lines.append(f"corner {corner}: supply {parameters['fitted_supply']:g} V, "
                 f"detector threshold {threshold:.3f} V, calibration code "
                 + (f"{code}, swing {swings[code]:.3f} V" if code is not None else "none (no code clears it)"))
    lines.append(f"corner {corner}: codes with swing in {WINDOW[0]} to {WINDOW[1]} V: "
                 + (f"{inside[0]} to {inside[-1]}" if inside else "none"))
    covering = []
    for band in BANDS:
        if code is None:
            lines.append(f"corner {corner} band {band}: no calibration code")
            continue
        low, high = frequency[band, code].min(), frequency[band, code].max()
        covers = low <= TARGET[0] and high >= TARGET[1]
        if covers:
            covering.append(band)
        moved = ((frequency[band, inside].max(axis=0) - frequency[band, inside].min(axis=0)).max()
                 if inside else float("nan"))
        lines.append(f"corner {corner} band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz at code {code}, "
                     f"{'covers' if covers else 'does not cover'} {TARGET[0] / 1e9} to {TARGET[1] / 1e9} GHz, "
                     f"code moves it at most {moved / 1e6:.1f} MHz over the window's codes")
        if np.any(np.diff(frequency[band, code]) >= 0):
            notes.append(f"corner {corner} band {band}: frequency does not fall with vctrl everywhere at code {code}")
    band = bands.calibration_band(corner)
    lines.append(f"corner {corner}: calibration band {band} "
                 + ("covers" if band in covering else "does not cover") + f" {TARGET[0] / 1e9} to {TARGET[1] / 1e9} GHz")
    lines.append(f"corner {corner}: swing by code " + " ".join(f"{index}:{swings[index]:.3f}" for index in CODES))
    lines.append(f"corner {corner}: bands covering {TARGET[0] / 1e9} to {TARGET[1] / 1e9} GHz: "
                 + (" ".join(str(band) for band in covering) if covering else "none"))

    # Flag a swing that falls with code once the pair oscillates
    started = swings > 0
    falling = [index for index in CODES[1:] if started[index - 1] and swings[index] < swings[index - 1] - 1e-6]
    if falling:
        notes.append(f"corner {corner}: swing falls with code at codes {', '.join(map(str, falling))}")
    if band not in covering:
        notes.append(f"corner {corner}: calibration band {band} does not cover "
                     f"{TARGET[0] / 1e9} to {TARGET[1] / 1e9} GHz at code {code}")
    if not covering:
        notes.append(f"corner {corner}: no band covers {TARGET[0] / 1e9} to {TARGET[1] / 1e9} GHz at code {code}")
    return code, lines, notes


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: records.py PARAMETERS_FOLDER OUT_FOLDER [CORNER ...]")
    parameters_folder, folder = sys.argv[1:3]
    corners = sys.argv[3:] or list(CORNERS)
    missing = [corner for corner in corners if not os.path.exists(os.path.join(parameters_folder, f"{corner}.txt"))]
    if missing:
        sys.exit(f"records: no parameters for {', '.join(missing)} in {parameters_folder} (make model-parameters)")
    os.makedirs(folder, exist_ok=True)

    try:
        image = compile_table(folder)
        with ThreadPoolExecutor(WORKERS) as pool:
            records = list(pool.map(lambda corner: run_corner(
                image, os.path.join(parameters_folder, f"{corner}.txt"), folder, corner), corners))
    except (RecordError, model.FitError, bands.BandError) as error:
        sys.exit(f"records: {error}")

    # Print and keep the summary
    summary, notes = [f"# klovco model records, written by model/records.py from {parameters_folder}"], []
    codes = ["# corner calibration_code, model, written by model/records.py"]
    for corner, (parameters, rows) in zip(corners, records):
        code, lines, corner_notes = summarise(corner, parameters, rows)
        summary += lines
        notes += corner_notes
        codes.append(f"{corner} {code if code is not None else 'none'}")
    summary += [f"note: {note}" for note in notes] or ["note: none"]
    for line in summary[1:]:
        progress(line)
    with open(os.path.join(folder, "summary.txt"), "w") as stream:
        stream.write("\n".join(summary) + "\n")
    with open(os.path.join(folder, "codes.txt"), "w") as stream:
        stream.write("\n".join(codes) + "\n")
    progress(f"summary written to {os.path.join(folder, 'summary.txt')}")


if __name__ == "__main__":
    main()
