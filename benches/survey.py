"""Small-signal resonance of every band, at any corner

Runs the tuning bench's small-signal survey (code 24, vctrl 0.2, 0.6 and 1.0 V)
on the schematic of vco_core, whose devices carry the kit's pre_layout=1
estimate, and on Magic's extraction of the drawn core
(build/extracted/vco_core.spice, from signoff extract), which the models
configuration simulates. The other blocks stay schematic in both. Corners are
read from the sign-off and crossings configurations, each with its own model
sections, supply and temperature. Run it with make survey, outside CI.

    python3 benches/survey.py [--corner tt,ss_hot,...] [--view both|extracted|schematic] [--workers N]

For each corner it prints the band ends, each band's range from 0.2 to 1.0 V,
and the step between neighbouring bands at each control; with both views it
also prints the extraction less the schematic.
"""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import core_bench, measure, ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "survey")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "vco_core.spice")
CONFIGURATIONS = ["signoff/klovco.limits.toml", "crossings/klovco.toml"]
BLOCKS = ["tline", "peak_detector", "buffer", "bias"]
CONTROLS = (0.2, 0.6, 1.0)
CODE = 24
WORKERS = 2

# Model files and the corner key that picks each one's section
LIBRARIES = [("cornerMOSlv.lib", "mos", "process"), ("cornerMOShv.lib", "mos", "process"),
             ("cornerRES.lib", "res", "res"), ("cornerCAP.lib", "cap", "cap"),
             ("cornerHBT.lib", "hbt", "hbt"), ("cornerDIO.lib", "dio", "process")]
TYPICAL = {"res": "typ", "cap": "typ", "hbt": "typ"}


def corners():
    """Every corner of the sign-off and crossings configurations, by name."""
    found = {}
    for path in CONFIGURATIONS:
        with open(os.path.join(ROOT, path), "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = corner
    return found


def write_header(corner):
    """The corner's model sections, temperature and supply, as signoff's header gives them."""
    models = os.path.join(ngspice.KIT, "libs.tech", "ngspice", "models")
    lines = [f"* {corner['name']}"]
    for name, prefix, key in LIBRARIES:
        lines.append(f".lib {os.path.join(models, name)} {prefix}_{corner.get(key, TYPICAL.get(key))}")
    lines += [f".include {os.path.join(models, 'sg13g2_bondpad.lib')}",
              ".option method=trap reltol=1e-4", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    folder = os.path.join(FOLDER, corner["name"])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def write_netlists(views):
    """One cells netlist a view; returns their paths."""
    os.makedirs(FOLDER, exist_ok=True)
    cores = {"schematic": os.path.join(ROOT, "cells", "vco_core.spice"), "extracted": EXTRACTED}
    others = "".join(open(os.path.join(ROOT, "cells", f"{block}.spice")).read() + "\n" for block in BLOCKS)
    paths = {}
    for view in views:
        if not os.path.exists(cores[view]):
            raise ngspice.NgspiceError(f"{cores[view]} is missing: run make layout and signoff extract first")
        paths[view] = os.path.join(FOLDER, f"cells_{view}.spice")
        with open(paths[view], "w") as handle:
            handle.write(open(cores[view]).read() + "\n" + others)
    return paths


def resonance(arguments):
    corner, view, header, netlist, band, control = arguments
    folder = os.path.join(FOLDER, corner["name"], view)
    os.makedirs(folder, exist_ok=True)
    settings = {"dir": folder, "header": header, "netlist": netlist, "vdd": corner["vdd"],
                "corner": corner["name"], "seed": 1}
    frequency = core_bench.small_signal_admittance(settings, band, control, CODE)[0]
    ngspice.progress(f"survey: {corner['name']} {view} band {band} at {control} V: {frequency / 1e9:.4f} GHz")
    return frequency


def report(name, view, table):
    """Band ends, ranges and steps of one corner and view."""
    print(f"\n{name}, {view}, code {CODE}")
    print("band  " + "  ".join(f"{control:.1f}_v_ghz" for control in CONTROLS) + "  range_mhz  step_mhz")
    for band in range(core_bench.BANDS):
        ends = [table[(band, control)] for control in CONTROLS]
        steps = ""
        if band + 1 < core_bench.BANDS:
            steps = " ".join(f"{(table[(band, control)] - table[(band + 1, control)]) / 1e6:4.0f}"
                             for control in CONTROLS)
        print(f"{band:4d}  " + "  ".join(f"{value / 1e9:9.4f}" for value in ends)
              + f"  {(ends[0] - ends[-1]) / 1e6:9.0f}  {steps}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("--view", default="both", choices=["both", "extracted", "schematic"])
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args()
    known = corners()
    chosen = options.corner.split(",")
    for name in chosen:
        if name not in known:
            raise ngspice.NgspiceError(f"unknown corner {name}; known: {', '.join(known)}")
    views = ["schematic", "extracted"] if options.view == "both" else [options.view]
    paths = write_netlists(views)

    # Run every corner, view, band and control
    points = [(name, view, band, control) for name in chosen for view in views
              for band in range(core_bench.BANDS) for control in CONTROLS]
    headers = {name: write_header(known[name]) for name in chosen}
    with ProcessPoolExecutor(options.workers) as pool:
        frequencies = list(pool.map(resonance, [(known[name], view, headers[name], paths[view], band, control)
                                                for name, view, band, control in points]))
    results = dict(zip(points, frequencies))

    # Print each corner's tables
    for name in chosen:
        for view in views:
            report(name, view, {(band, control): results[(name, view, band, control)]
                                for band in range(core_bench.BANDS) for control in CONTROLS})
        if len(views) == 2:
            print(f"\n{name}, extracted less schematic, mhz")
            for band in range(core_bench.BANDS):
                print(f"{band:4d}  " + "  ".join(
                    f"{(results[(name, 'extracted', band, control)] - results[(name, 'schematic', band, control)]) / 1e6:6.0f}"
                    for control in CONTROLS))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.NgspiceError, measure.MeasureError) as error:
        ngspice.progress(f"failed: {error}")
        sys.exit(1)
