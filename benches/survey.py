"""Small-signal resonance of every band, schematic against extraction

Runs the tuning bench's small-signal survey at tt twice: on the schematic of
vco_core, whose devices carry the kit's pre_layout=1 estimate, and on Magic's
extraction of the drawn core (build/extracted/vco_core.spice, from signoff
extract), which the models configuration simulates. The other blocks stay
schematic in both. Run it with make survey, outside CI.
"""

import os
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import core_bench, ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "survey")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "vco_core.spice")
BLOCKS = ["tline", "peak_detector", "buffer", "bias"]
CONTROLS = (0.2, 0.6, 1.0)
CODE = 24
WORKERS = 2

# Models of the tt corner, as signoff's header gives them
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def write_netlists():
    """Header and the two cell netlists; returns their paths."""
    os.makedirs(FOLDER, exist_ok=True)
    models = os.path.join(ngspice.KIT, "libs.tech", "ngspice", "models")
    header = os.path.join(FOLDER, "header.spice")
    with open(header, "w") as handle:
        handle.write("* tt\n" + "".join(f".lib {os.path.join(models, name)} {section}\n"
                                        for name, section in LIBRARIES))
        handle.write(".option method=trap reltol=1e-4\n.temp 25\n.param vdd=1.2\n")
    others = "".join(open(os.path.join(ROOT, "cells", f"{block}.spice")).read() + "\n" for block in BLOCKS)
    paths = {}
    for view, core in (("schematic", os.path.join(ROOT, "cells", "vco_core.spice")), ("extracted", EXTRACTED)):
        if not os.path.exists(core):
            raise ngspice.NgspiceError(f"{core} is missing: run make layout and signoff extract first")
        paths[view] = os.path.join(FOLDER, f"cells_{view}.spice")
        with open(paths[view], "w") as handle:
            handle.write(open(core).read() + "\n" + others)
    return header, paths


def resonance(arguments):
    view, header, netlist, band, control = arguments
    folder = os.path.join(FOLDER, view)
    os.makedirs(folder, exist_ok=True)
    settings = {"dir": folder, "header": header, "netlist": netlist, "vdd": 1.2, "corner": "tt", "seed": 1}
    return core_bench.small_signal_admittance(settings, band, control, CODE)[0]


def main():
    header, paths = write_netlists()
    points = [(view, band, control) for view in paths for band in range(core_bench.BANDS) for control in CONTROLS]
    with ProcessPoolExecutor(WORKERS) as pool:
        frequencies = list(pool.map(resonance, [(view, header, paths[view], band, control)
                                                for view, band, control in points]))
    table = dict(zip(points, frequencies))
    print("band  control_v  schematic_ghz  extracted_ghz  difference_mhz")
    for band in range(core_bench.BANDS):
        for control in CONTROLS:
            schematic, extracted = table[("schematic", band, control)], table[("extracted", band, control)]
            print(f"{band:4d}  {control:9.1f}  {schematic / 1e9:13.4f}  {extracted / 1e9:13.4f}  "
                  f"{(extracted - schematic) / 1e6:14.0f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.NgspiceError as error:
        ngspice.progress(f"failed: {error}")
        sys.exit(1)
