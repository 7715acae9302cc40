"""The datasheet's plots

Draw tuning.png and swing.png from the model records of model/records.py with the model bench's
transistor points, and calibration.png from one calibration run of the drawn core's extraction at tt.

usage: plots.py RECORDS_FOLDER FITS_FOLDER CALIBRATION_FILE OUT_FOLDER
"""

import csv
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands, calibration_post, measure, model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TUNING_CORNERS = ("tt", "ss_hot", "ff_cold")
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
TARGET = (11.8, 12.4)
WINDOW = calibration_post.WINDOW
ENABLE_AT = calibration_post.ENABLE_AT

# The calibration run is at tt
CALIBRATION_SUPPLY = 1.2

# 800 x 500 pixels
SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    """A plot's data is missing or not whole."""


def progress(text):
    print(f"plots: {text}", flush=True)


def read_records(folder, corner):
    """The model's record of one corner as arrays, and the code calibration chooses there."""
    path = os.path.join(folder, f"{corner}.csv")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing (make model-records)")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    table = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    codes = read_codes(folder)
    if corner not in codes:
        raise PlotError(f"{os.path.join(folder, 'codes.txt')} has no calibration code for {corner}")
    return table, codes[corner]


def read_codes(folder):
    """Each corner's calibration code in the model, from the records' codes.txt."""
    path = os.path.join(folder, "codes.txt")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing (make model-records)")
    codes = {}
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 2 and not line.startswith("#") and words[1].isdigit():
                codes[words[0]] = int(words[1])
    return codes


def read_points(fits, corner):
    """The transistor points of the model bench at one corner, by use."""
    path = os.path.join(fits, "spec", "model", corner, "points.txt")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing (make model-parameters)")
    points = {"fit": [], "check": [], "swing": []}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 6 or words[0] not in points:
                raise PlotError(f"{path}:{number}: not a point line")
            points[words[0]].append([float(word) for word in words[1:]])
    for use in points:
        if not points[use]:
            raise PlotError(f"{path}: no {use} points")
    return {use: np.array(values) for use, values in points.items()}


def code_list(values):
    return ", ".join(str(code) for code in sorted(set(int(value) for value in values)))


def tuning(records, fits, out):
    """Frequency against vctrl of every band at the calibration code, one panel a corner."""
    figure, axes = plt.subplots(1, len(TUNING_CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    for axis, corner in zip(axes, TUNING_CORNERS):
        table, code = read_records(records, corner)
        points = read_points(fits, corner)
        axis.axhspan(*TARGET, color="0.88", zorder=0)
        chosen = table["code"] == code
        for band in range(8):
            rows = chosen & (table["band"] == band)
            order = np.argsort(table["vctrl"][rows])
            axis.plot(table["vctrl"][rows][order], table["frequency_hz"][rows][order] / 1e9,
                      color=plt.cm.viridis(band / 7), linewidth=1.2)
            axis.annotate(str(band), (1.0, table["frequency_hz"][rows][order][-1] / 1e9),
                          xytext=(3, 0), textcoords="offset points", va="center", fontsize=7)
        for use, marker in (("fit", "o"), ("check", "s")):
            values = points[use]
            axis.scatter(values[:, 0], values[:, 4] / 1e9, s=12, marker=marker, facecolors="none",
                         edgecolors=[plt.cm.viridis(band / 7) for band in values[:, 1]], linewidths=0.8,
                         label=f"transistors, {use}, code {code_list(values[:, 2])}")
        supply = table["vdd"][0]
        axis.set_title(f"{corner}, {supply:g} V, code {code}", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.set_xlim(0.18, 1.06)
        axis.grid(color="0.8", linewidth=0.5)
        axis.legend(fontsize=6, loc="lower left")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("Tuning by band (0 to 7): model at the calibration code, with transistor points. "
                    "Shaded: 11.8 to 12.4 GHz", fontsize=9)
    figure.tight_layout()
    return save(figure, out, "tuning.png")


def swing(records, fits, out):
    """Swing against tail code at each corner, model and transistors."""
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axhspan(*WINDOW, color="0.88", zorder=0)
    for corner in CORNERS:
        table, code = read_records(records, corner)
        points = read_points(fits, corner)["swing"]

        # Take one band and control, since swing depends on code and supply alone
        rows = (table["band"] == table["band"][0]) & (table["vctrl"] == table["vctrl"][0])
        order = np.argsort(table["code"][rows])
        codes, swings = table["code"][rows][order], table["swing_v"][rows][order]
        axis.plot(codes, swings, color=COLORS[corner], linewidth=1.2,
                  label=f"{corner}, {table['vdd'][0]:g} V, model")
        axis.scatter(points[:, 2], points[:, 3], color=COLORS[corner], marker="o", s=18, facecolors="none",
                     label=f"{corner}, transistors, band {code_list(points[:, 1])}, vctrl {points[0, 0]:g} V")
        axis.scatter([code], [swings[codes == code][0]], color=COLORS[corner], marker="*", s=70, zorder=3)
    axis.scatter([], [], color="0.3", marker="*", s=70, label="calibration code, model")
    axis.set_xlabel("tail code")
    axis.set_ylabel("differential peak swing (V)")
    axis.set_xlim(-0.5, 31.5)
    axis.set_ylim(bottom=0)
    axis.grid(color="0.8", linewidth=0.5)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Swing against tail code: model with transistor points, every corner. "
                   "Shaded: 0.4 to 0.8 V", fontsize=9)
    figure.tight_layout()
    return save(figure, out, "swing.png")


def hold_code(time, code, step=50e-12, least=0.5e-9):
    """The code on a regular grid, without the states that last under least.

    The code bits switch a few picoseconds apart, which a step plot would show as spikes."""
    grid = np.arange(time[0], time[-1], step)
    values = code[np.searchsorted(time, grid, side="right") - 1]
    changes = np.flatnonzero(np.diff(values)) + 1
    starts = np.concatenate([[0], changes])
    stops = np.concatenate([changes, [len(values)]])
    for start, stop in zip(starts[1:], stops[1:]):
        if (stop - start) * step < least and stop < len(values):
            values[start:stop] = values[start - 1]
    return grid, values


def calibration(path, out):
    """Swing per cycle and tail code from enable to the end of one calibration run."""
    table = measure.read_wrdata(path)
    time = table["time"]
    times, amplitudes = measure.cycle_amplitudes(time, table["v(xdut.tankp)"] - table["v(xdut.tankn)"])
    code = sum((table[f"v(code{bit})"] > CALIBRATION_SUPPLY / 2).astype(int) << bit for bit in range(5))
    grid, code = hold_code(time, code)
    done = calibration_post.done_time(table, CALIBRATION_SUPPLY)
    final = calibration_post.code_at_end(table, CALIBRATION_SUPPLY)
    progress(f"calibration: {len(times)} cycles, done {(done - ENABLE_AT) * 1e9:.1f} ns after enable, "
             f"code {final}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.axhspan(*WINDOW, color="0.88", zorder=0)
    top.plot((times - ENABLE_AT) * 1e9, amplitudes, color="tab:blue", linewidth=0.8)
    top.set_ylabel("swing per cycle (V)")
    top.set_ylim(bottom=0)
    bottom.step((grid - ENABLE_AT) * 1e9, code, where="post", color="tab:red", linewidth=1.0)
    bottom.set_ylabel("tail code")
    bottom.set_ylim(-1, 32)
    bottom.set_yticks([0, 8, 16, 24, 31])
    bottom.set_xlabel("time after enable (ns)")
    bottom.set_xlim(0, (time[-1] - ENABLE_AT) * 1e9)
    for axis in (top, bottom):
        axis.axvline((done - ENABLE_AT) * 1e9, color="0.2", linestyle="--", linewidth=0.8)
        axis.grid(color="0.8", linewidth=0.5)
    top.annotate(f"done, {(done - ENABLE_AT) * 1e9:.0f} ns", ((done - ENABLE_AT) * 1e9, 0.05),
                 xytext=(-4, 0), textcoords="offset points", ha="right", fontsize=8)
    bottom.annotate(f"code {final}", ((time[-1] - ENABLE_AT) * 1e9, final), xytext=(-4, 6),
                    textcoords="offset points", ha="right", fontsize=8)
    top.set_title(f"Calibration from enable: extraction at tt, 1.2 V, vctrl 0.6 V, band {bands.calibration_band('tt')}. "
                  "Shaded: 0.4 to 0.8 V", fontsize=9)
    figure.tight_layout()
    return save(figure, out, "calibration.png")


def png_text(text):
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", text)
    return info


def save(figure, out, name):
    """Write the figure as a PNG of 256 colours or fewer, which keeps it small."""
    path = os.path.join(out, name)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    image.save(path, optimize=True, pnginfo=png_text("Generated by doc/plots.py from the model records "
                                                     "and a calibration run; do not edit"))
    progress(f"{name} written, {os.path.getsize(path) / 1024:.0f} kB")
    return path


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plots.py RECORDS_FOLDER FITS_FOLDER CALIBRATION_FILE OUT_FOLDER")
    records, fits, calibration_file, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    try:
        tuning(records, fits, out)
        swing(records, fits, out)
        calibration(calibration_file, out)
    except (PlotError, measure.MeasureError, model.FitError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
