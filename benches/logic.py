"""Calibration logic benches in Icarus

Builds the abstract comparator bench, the bench around the core's model and the
reset test, runs the model bench once for each model/parameters/*.txt, two at a
time, each in its corner's calibration band from model/bands.txt, and prints the
sums as failures, checks and reset_unknowns. Works in $SIGNOFF_DIR when signoff
runs it, else in build/logic. Exits non-zero on a compile error, a crash, a
$fatal or a missing figure line.
"""

import concurrent.futures
import glob
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from klovco import bands  # noqa: E402

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
WORKERS = 2

LOGIC = "rtl/klovco_cal.sv"
MODEL = "model/klovco_model.sv"
PARAMETERS = "model/parameters/*.txt"

# Corner that also runs the special cases, else the first in name order
SPECIAL_CORNER = "tt"

IMAGES = {
    "abstract": ("klovco_cal_tb", ["rtl/klovco_cal_tb.sv", LOGIC]),
    "model": ("klovco_logic_tb", ["rtl/klovco_logic_tb.sv", LOGIC, MODEL]),
    "reset": ("klovco_reset_tb", ["rtl/klovco_reset_tb.sv", LOGIC]),
}

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")

printing = threading.Lock()


class BenchError(Exception):
    pass


def say(label, line):
    with printing:
        print(f"{label} | {line}", flush=True)


def compile_image(folder, name):
    top, sources = IMAGES[name]
    image = os.path.join(folder, f"{top}.vvp")
    done = subprocess.run([IVERILOG, "-g2012", "-Wall", "-s", top, "-o", image, *sources],
                          capture_output=True, text=True)
    for line in (done.stdout + done.stderr).splitlines():
        say("build", line)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {top} with exit status {done.returncode}")
    return image


def run(folder, label, image, plusargs, names):
    """Run one image, stream its lines and return its figures, each printed once."""
    log = os.path.join(folder, f"{label}.log")
    figures = {}
    with open(log, "w") as record:
        process = subprocess.Popen([VVP, "-n", image, *plusargs], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            record.write(line)
            line = line.rstrip("\n")
            match = FIGURE.match(line)
            if match and match[1] in names:
                if match[1] in figures:
                    raise BenchError(f"{label} printed {match[1]} twice")
                figures[match[1]] = int(match[2])
            else:
                say(label, line)
        status = process.wait()
    if status != 0:
        raise BenchError(f"{label} exited with status {status}; see {log}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{label} printed no {', '.join(missing)}; see {log}")
    say(label, ", ".join(f"{figures[name]} {name}" for name in names))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)

    # Find every corner's parameters
    files = sorted(glob.glob(PARAMETERS))
    if not files:
        raise BenchError(f"no model parameters match {PARAMETERS}")
    corners = [os.path.splitext(os.path.basename(path))[0] for path in files]
    special = SPECIAL_CORNER if SPECIAL_CORNER in corners else corners[0]
    say("logic", f"corners {' '.join(corners)}; special cases at {special}")

    images = {name: compile_image(folder, name) for name in IMAGES}

    # Queue the model runs first, since they take longest
    jobs = [(corner, images["model"],
             [f"+model_parameters={path}", f"+corner={corner}", f"+band={bands.calibration_band(corner)}"]
             + (["+special_cases"] if corner == special else []),
             ("failures", "checks"))
            for corner, path in zip(corners, files)]
    jobs.sort(key=lambda job: job[0] != special)
    jobs.append(("abstract", images["abstract"], [], ("failures", "checks")))
    jobs.append(("reset", images["reset"], [], ("reset_unknowns",)))

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, folder, *job) for job in jobs]
        results = [future.result() for future in futures]

    totals = {"failures": 0, "checks": 0, "reset_unknowns": 0}
    for figures in results:
        for name, value in figures.items():
            totals[name] += value
    for name, value in totals.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bands.BandError, OSError) as error:
        print(f"logic: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
