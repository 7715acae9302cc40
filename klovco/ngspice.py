"""ngspice runs for command benches"""

import os
import re
import subprocess
import sys
import time

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
OSDI_MODELS = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
STANDARD_CELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# Lines of an ngspice log that void a run
FATAL = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
]

# Keep a gmin stepping that failed over to the next method: the operating point
# stands if source stepping completes, and a source stepping that fails is fatal
FALLBACK = re.compile(r"^\s*warning: (dynamic|true) gmin stepping failed\s*$", re.IGNORECASE)


def fatal_lines(log):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in log.splitlines()
            if not FALLBACK.match(line) and any(pattern.search(line) for pattern in FATAL)]


class NgspiceError(Exception):
    """An ngspice run that did not finish cleanly."""


def progress(message):
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr, flush=True)


def bench_main(function):
    """Run a command bench, and exit non-zero where a simulation or a measurement failed."""
    from klovco import measure
    try:
        function()
    except (NgspiceError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        sys.exit(1)


def environment():
    """The corner's settings that signoff passes to a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise NgspiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def includes(settings, standard_cells=False):
    """Include lines for the corner's models and the bench's cells."""
    lines = [f".include {settings['header']}", f".include {settings['netlist']}"]
    if standard_cells:
        lines.append(f".include {STANDARD_CELLS}")
    return "\n".join(lines)


def write_spiceinit(folder):
    # Load the kit's compiled models in the run folder, since ngspice reads .spiceinit from there
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for model in OSDI_MODELS:
        path = os.path.join(KIT, "libs.tech", "ngspice", "osdi", model)
        if not os.path.exists(path):
            raise NgspiceError(f"compiled model {path} is missing")
        lines.append(f"osdi {path}")
    # Replace the file whole: runs started at once share the folder, and a reader of a half-written
    # file would run without the kit's models
    path = os.path.join(folder, ".spiceinit")
    temporary = f"{path}.{os.getpid()}"
    with open(temporary, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, path)


def run(name, deck, outputs=(), folder=None):
    """Write deck as NAME.sp in the run folder, run ngspice on one thread and check it.

    Returns the paths of outputs (file names in the run folder). Raises NgspiceError on a
    non-zero exit, an error or failed measure in the log, or a missing or empty output."""
    # Write the deck and clear old outputs
    folder = folder or environment()["dir"]
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    paths = [os.path.join(folder, output) for output in outputs]
    for path in paths:
        if os.path.exists(path):
            os.remove(path)
    with open(deck_path, "w") as stream:
        stream.write(deck if deck.endswith("\n") else deck + "\n")

    # Run ngspice and keep its log
    progress(f"{name}: ngspice started")
    started = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(log_path, "w") as stream:
        stream.write(result.stdout)
        stream.write(result.stderr)
    progress(f"{name}: ngspice done in {time.time() - started:.0f} s, "
             f"{os.times().children_user:.0f} s of ngspice CPU so far")

    # Check the exit, the log and the outputs
    if result.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in fatal_lines(result.stdout + result.stderr)[:1]:
        raise NgspiceError(f"{name}: {line} (see {log_path})")
    for path in paths:
        if not os.path.exists(path) or os.path.getsize(path) == 0:
            raise NgspiceError(f"{name}: ngspice wrote no {os.path.basename(path)}, see {log_path}")
    return paths
